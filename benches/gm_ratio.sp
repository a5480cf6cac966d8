THEDA Gm stage: transconductance ratio of the two ports at 50 Hz, open loop
.include $ROOT/cells/theda_ls.spice
.include $ROOT/cells/theda_bias.spice
.include $ROOT/cells/theda_out.spice
.include $ROOT/cells/theda_fb.spice
.include $ROOT/benches/wired.spice
.include $ROOT/benches/fixture.spice
.param ac_port2=0
Vdm vdm 0 dc 0 ac {ac_dm}
XDUT vdd vss vddd ibias inp inn ref out en g50 fbt fbg vdd theda_wired

* The loop is closed at DC only, through a low-pass far below 50 Hz, so the operating point
* is the amplifier's own while the AC runs see the open loop. Both ports then drive the same
* summing node and output stage, and the ratio of their outputs is gm1/gm2.
Rservo fbt fbs 1e9
Cservo fbs ref 1
Vport2 fbg fbs dc 0 ac {ac_port2}

.control
save out ref
foreach level 0.8 1.2 1.6
  alterparam cm=$level
  alterparam ac_dm=1
  alterparam ac_port2=0
  reset
  ac lin 1 50 50
  let port1 = mag(v(out)-v(ref))
  set port1_value = "$&port1"
  alterparam ac_dm=0
  alterparam ac_port2=1
  reset
  ac lin 1 50 50
  let port2 = mag(v(out)-v(ref))
  let gm_ratio = $port1_value/port2
  let open_loop_db = db(port2)
  echo "gm_ratio = $&gm_ratio"
  echo "open_loop_db = $&open_loop_db"
end
.endc
.end
