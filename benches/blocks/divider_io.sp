* divider_io ratio and settling
vsup vsup 0 dc 2.70 pwl(0 2.70 1u 2.70 1.001u 2.80)
xdut vsup 0 tap_io 0 divider_io

* a second copy with the hysteresis resistor shorted
xshort vsup 0 tap_short vddio divider_io

* load the tap with the comparator on the VDDIO range
vdd vddio 0 {vdd}
xbias pbias pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
ibias pbias 0 1u
vref vref 0 0.75
xcmp vddio 0 pbias vref tap_io 0 0 above comparator
ctap tap_io 0 20f

.control
op
let ratio_released = v(tap_io)/v(vsup)
let ratio_asserted = v(tap_short)/v(vsup)
let falling_v = 0.75/ratio_released
let rising_v = 0.75/ratio_asserted
let hysteresis_mv = 1000*(rising_v - falling_v)
let current_ua = -0.5e6*vsup#branch
echo "divider_io: ratios from the operating point"
print ratio_released ratio_asserted falling_v rising_v hysteresis_mv current_ua
tran 5n 4u
meas tran t63 when v(tap_io)=0.7676 rise=1
let tau_us = (t63 - 1.001u)*1e6
echo "divider_io: tap settling after a 100 mV supply step"
print tau_us
.endc
.end
