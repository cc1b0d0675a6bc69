power_on_clamp: release level, hysteresis and current on AVDD33 ramps
.include header.spi
.include cells.spice

* AVDD33: 100 us up and down, 1 ms up and down, then a power-down pulse at full supply
Vsupply supply 0 pwl(0 0 100u {vdd} 150u {vdd} 250u 0 300u 0
+ 1300u {vdd} 1400u {vdd} 2400u 0 2450u 0 2550u {vdd})
Rsupply supply avdd 10
Vpd pd_drive 0 pwl(0 0 2650u 0 2650.005u {vdd} 2750u {vdd} 2750.005u 0)
Rpd pd_drive pd33 1k

Xclamp avdd 0 pd33 por porb power_on_clamp

* POR fans out to the tap selects and both deglitch cells
Cload por 0 100f

.control
set num_threads=1
option method=gear reltol=1e-4
tran 0.2u 2900u

let ratio = v(por) / (v(avdd) + 1m)
let margin = v(por) - 0.9 * v(avdd)

* 100 us ramp
meas tran t_release_100u when ratio=0.5 fall=last from=0 to=100u
meas tran v_release_100u find v(avdd) at=t_release_100u
let stop = t_release_100u - 1u
meas tran t_follow_100u when ratio=0.9 rise=last from=0 to=$&stop
meas tran v_follow_100u find v(avdd) at=t_follow_100u
meas tran margin_100u min margin from=$&t_follow_100u to=$&stop
meas tran t_trip_100u when ratio=0.5 rise=1 from=150u to=300u
meas tran v_trip_100u find v(avdd) at=t_trip_100u

* 1 ms ramp
meas tran t_release_1m when ratio=0.5 fall=last from=300u to=1300u
meas tran v_release_1m find v(avdd) at=t_release_1m
let stop = t_release_1m - 5u
meas tran t_follow_1m when ratio=0.9 rise=last from=300u to=$&stop
meas tran v_follow_1m find v(avdd) at=t_follow_1m
meas tran margin_1m min margin from=$&t_follow_1m to=$&stop
meas tran t_trip_1m when ratio=0.5 rise=1 from=1400u to=2450u
meas tran v_trip_1m find v(avdd) at=t_trip_1m

let hysteresis_100u = v_release_100u - v_trip_100u
let hysteresis_1m = v_release_1m - v_trip_1m
print hysteresis_100u hysteresis_1m

* supply current, active and power-down
meas tran i_active avg i(Vsupply) from=2600u to=2640u
meas tran i_pd avg i(Vsupply) from=2720u to=2745u
meas tran por_pd min v(por) from=2660u to=2750u
meas tran por_active max v(por) from=2600u to=2640u
.endc
.end
