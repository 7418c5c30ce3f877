* divider_io ratio and settling
vsup vsup 0 dc 2.70 pulse(2.70 2.80 1u 1n 1n 20u 40u)
vlow rail_low 0 dc 0
xdut vsup 0 tap_io rail_low divider_io

.control
op
let ratio_in = v(tap_io)/v(vsup)
alter vlow dc = 2.4
op
let ratio_shorted = v(tap_io)/v(vsup)
print op1.ratio_in ratio_shorted
let falling_v = 0.75/op1.ratio_in
let rising_v = 0.75/ratio_shorted
let hysteresis_mv = 1000*(rising_v - falling_v)
print falling_v rising_v hysteresis_mv
alter vlow dc = 0
tran 5n 10u
meas tran t63 when v(tap_io)=0.7676 rise=1
let tau_us = (t63 - 1u)*1e6
print tau_us
.endc
.end
