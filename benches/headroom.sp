THEDA saturation margins of the output branch on both output peaks and of the quad at the common-mode ends
.include $ROOT/cells/theda.spice
.include $ROOT/benches/fixture.spice
.param input=0
Vdm vdm 0 dc {input}
XDUT vdd vss vddd ibias inp inn ref out en g50 theda

.control
* output branch at gain 50, OUT near 1.0 V and near 2.0 V
alterparam g50_0=1
alterparam g50_1=1
foreach input -10m 10m
  alterparam input=$input
  reset
  op
  let out_v = v(out)
  echo "out_v = $&out_v"
  let margin = @n.xdut.xgm.xmgpa1.nsg13_hv_pmos[vds] - @n.xdut.xgm.xmgpa1.nsg13_hv_pmos[vdss]
  echo "branch_margin_v = $&margin"
  let margin = @n.xdut.xgm.xmgpc.nsg13_hv_pmos[vds] - @n.xdut.xgm.xmgpc.nsg13_hv_pmos[vdss]
  echo "branch_margin_v = $&margin"
  let margin = @n.xdut.xgm.xmyoa1.nsg13_hv_nmos[vds] - @n.xdut.xgm.xmyoa1.nsg13_hv_nmos[vdss]
  echo "branch_margin_v = $&margin"
  let margin = @n.xdut.xgm.xmyoc.nsg13_hv_nmos[vds] - @n.xdut.xgm.xmyoc.nsg13_hv_nmos[vdss]
  echo "branch_margin_v = $&margin"
end

* tails, quad and X/Y mirrors at the common-mode ends, gain 10
alterparam g50_0=0
alterparam g50_1=0
alterparam input=0
foreach level 0.8 1.6
  alterparam cm=$level
  reset
  op
  let margin = @n.xdut.xgm.xmt1.nsg13_hv_pmos[vds] - @n.xdut.xgm.xmt1.nsg13_hv_pmos[vdss]
  echo "core_margin_v = $&margin"
  let margin = @n.xdut.xgm.xmt1c.nsg13_hv_pmos[vds] - @n.xdut.xgm.xmt1c.nsg13_hv_pmos[vdss]
  echo "core_margin_v = $&margin"
  let margin = @n.xdut.xgm.xm1a.nsg13_hv_pmos[vds] - @n.xdut.xgm.xm1a.nsg13_hv_pmos[vdss]
  echo "core_margin_v = $&margin"
  let margin = @n.xdut.xgm.xm1b.nsg13_hv_pmos[vds] - @n.xdut.xgm.xm1b.nsg13_hv_pmos[vdss]
  echo "core_margin_v = $&margin"
  let margin = @n.xdut.xgm.xmxd1.nsg13_hv_nmos[vds] - @n.xdut.xgm.xmxd1.nsg13_hv_nmos[vdss]
  echo "core_margin_v = $&margin"
  let margin = @n.xdut.xgm.xmyd1.nsg13_hv_nmos[vds] - @n.xdut.xgm.xmyd1.nsg13_hv_nmos[vdss]
  echo "core_margin_v = $&margin"
end
.endc
.end
