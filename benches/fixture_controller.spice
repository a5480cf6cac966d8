* THEDA bench fixture with EN and G50 from the controller theda_ctrl, run by d_cosim
.include $ROOT/benches/fixture_common.spice

* controller, with its clock, reset and requests inside Icarus
* The deck gives the model controller, with the request times in its sim_args.
Actrl null [en_logic g50_logic] controller

* EN and G50 at the core level, 10 ns edges through 1 kOhm
Apins [en_logic g50_logic] [ens g50s] pin_driver
.model pin_driver dac_bridge(out_low=0 out_high={vddd} t_rise=10n t_fall=10n)
Ren ens en 1k
Rg50 g50s g50 1k
