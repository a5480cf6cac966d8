* THEDA bench fixture: supplies, reference current, REF pin, electrodes, load, control pins
.include $ROOT/benches/fixture_common.spice
.param en0=1 en1=1 t_en=1u g50_0=0 g50_1=0 t_g50=1u

* EN and G50 at the core level, 10 ns edges through 1 kOhm
Ven ens 0 pwl(0 {en0*vddd} {t_en} {en0*vddd} {t_en+10n} {en1*vddd})
Ren ens en 1k
Vg50 g50s 0 pwl(0 {g50_0*vddd} {t_g50} {g50_0*vddd} {t_g50+10n} {g50_1*vddd})
Rg50 g50s g50 1k
