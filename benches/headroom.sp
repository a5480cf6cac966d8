THEDA saturation margins of the output branch on both output peaks and of the Gm core at the common-mode ends
.include $ROOT/cells/theda.spice
.include $ROOT/benches/fixture.spice
.param input=0
Vdm vdm 0 dc {input}
XDUT vdd vss vddd ibias inp inn ref out en g50 theda

* Replicas
* Devices inside an extracted Gm stage are renumbered, so each covered device is copied here
* at its own W, L and ng, and driven from the labelled nets at its terminals. The copy gives
* Vdsat for the same bias, and draws no current from the amplifier.
.subckt replica_p d g s b w=1u l=1u ng=1
Ed dd 0 d 0 1
Eg gg 0 g 0 1
Es ss 0 s 0 1
Eb bb 0 b 0 1
XM dd gg ss bb sg13_hv_pmos w={w} l={l} ng={ng}
.ends replica_p
.subckt replica_n d g s b w=1u l=1u ng=1
Ed dd 0 d 0 1
Eg gg 0 g 0 1
Es ss 0 s 0 1
Eb bb 0 b 0 1
XM dd gg ss bb sg13_hv_nmos w={w} l={l} ng={ng}
.ends replica_n

* output branch: GP source and GN sink, lower device and cascode
XRGPA1 xdut.xgm.gps xdut.xgm.tr xdut.xgm.gpa vdd replica_p w=20u l=10u ng=2
XRGPC xdut.gp xdut.vbpo xdut.xgm.gps vdd replica_p w=80u l=2u ng=8
XRYOA1 xdut.xgm.gns xdut.xgm.y xdut.xgm.yoa1 vss replica_n w=20u l=10u ng=2
XRYOC xdut.gn xdut.vbno xdut.xgm.gns vss replica_n w=20u l=2u ng=2

* core: tail top segment and cascode, port-1 pair, X and Y diode top segments
XRT11 xdut.xgm.t1 xdut.vbp xdut.xgm.t1s1 vdd replica_p w=60u l=10u ng=6
XRT1C xdut.xgm.s1 xdut.vbpc xdut.xgm.t1 vdd replica_p w=20u l=10u ng=2
XRM1A xdut.xgm.x inp xdut.xgm.s1 xdut.xgm.s1 replica_p w=200u l=5u ng=20
XRM1B xdut.xgm.y inn xdut.xgm.s1 xdut.xgm.s1 replica_p w=200u l=5u ng=20
XRXD1 xdut.xgm.xs xdut.xgm.x xdut.xgm.xd1 vss replica_n w=20u l=10u ng=2
XRYD1 xdut.xgm.ys xdut.xgm.y xdut.xgm.yd1 vss replica_n w=20u l=10u ng=2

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
  let margin = @n.xrgpa1.xm.nsg13_hv_pmos[vds] - @n.xrgpa1.xm.nsg13_hv_pmos[vdss]
  echo "branch_margin_v = $&margin"
  let margin = @n.xrgpc.xm.nsg13_hv_pmos[vds] - @n.xrgpc.xm.nsg13_hv_pmos[vdss]
  echo "branch_margin_v = $&margin"
  let margin = @n.xryoa1.xm.nsg13_hv_nmos[vds] - @n.xryoa1.xm.nsg13_hv_nmos[vdss]
  echo "branch_margin_v = $&margin"
  let margin = @n.xryoc.xm.nsg13_hv_nmos[vds] - @n.xryoc.xm.nsg13_hv_nmos[vdss]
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
  let margin = @n.xrt11.xm.nsg13_hv_pmos[vds] - @n.xrt11.xm.nsg13_hv_pmos[vdss]
  echo "core_margin_v = $&margin"
  let margin = @n.xrt1c.xm.nsg13_hv_pmos[vds] - @n.xrt1c.xm.nsg13_hv_pmos[vdss]
  echo "core_margin_v = $&margin"
  let margin = @n.xrm1a.xm.nsg13_hv_pmos[vds] - @n.xrm1a.xm.nsg13_hv_pmos[vdss]
  echo "core_margin_v = $&margin"
  let margin = @n.xrm1b.xm.nsg13_hv_pmos[vds] - @n.xrm1b.xm.nsg13_hv_pmos[vdss]
  echo "core_margin_v = $&margin"
  let margin = @n.xrxd1.xm.nsg13_hv_nmos[vds] - @n.xrxd1.xm.nsg13_hv_nmos[vdss]
  echo "core_margin_v = $&margin"
  let margin = @n.xryd1.xm.nsg13_hv_nmos[vds] - @n.xryd1.xm.nsg13_hv_nmos[vdss]
  echo "core_margin_v = $&margin"
end
.endc
.end
