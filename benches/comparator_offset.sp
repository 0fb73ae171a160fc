Comparator offset, decision time and supply current
.include ../cells/comparator.spice
.param vdd=1.8
.param vcm=0.9

* ramp of the differential input, then a 2 mV square wave about the threshold
* The square wave moves 5 ns after each rising CLK edge, so it settles before the next decision.
.param span=40m
.param center=0
.param swing=0

vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vcal cal_drive 0 PULSE({vdd} 0 4.4u 100p 100p 1 2)
rcal cal_drive cal 1k
vclk clk_drive 0 PULSE(0 {vdd} 20n 100p 100p 19.9n 40n)
rclk clk_drive clk 100

* final-stage outputs, 1 kOhm and 50 fF each
vcm common 0 {vcm}
vramp_p ramp_p common PWL(0 {-span/4} 0.2u {-span/4} 4.2u {span/4})
vramp_n common ramp_n PWL(0 {-span/4} 0.2u {-span/4} 4.2u {span/4})
vsquare_p drive_p ramp_p PULSE({center/2 - swing/4} {center/2 + swing/4} 25n 100p 100p 39.9n 80n)
vsquare_n ramp_n drive_n PULSE({center/2 - swing/4} {center/2 + swing/4} 25n 100p 100p 39.9n 80n)
rout_p drive_p outp 1k
rout_n drive_n outn 1k
cout_p outp 0 50f
cout_n outn 0 50f

xdut outp outn clk cal en cmp vdd 0 comparator

* logic input stand-in
ccmp cmp 0 5f

.control
save outp outn cmp vdd vdd#branch

* find the threshold on a 0.4 mV a cycle ramp
tran 0.1n 5u
let half = mean(v(vdd)) / 2
meas tran rise_last when v(cmp)=$&half rise=last
let edge = 20n + 40n * floor((rise_last - 20n) / 40n) + 50p
let vdiff = v(outp) - v(outn)
meas tran offset_v find vdiff at=$&edge
meas tran cmp_end find v(cmp) at=4.3u
meas tran iactive avg i(vdd) from=0.3u to=4.2u
meas tran isleep avg i(vdd) from=4.7u to=4.9u
let offset_mv = offset_v * 1e3
let offset_abs_mv = abs(offset_mv)
let icmp_ua = -iactive * 1e6
let sleep_na = -isleep * 1e9
if cmp_end < half
  echo comparator output low at the end of the ramp
  let offset_mv = 1e3
  let offset_abs_mv = 1e3
end

* toggle the input 1 mV either side of the threshold
let mid = offset_v - 0.2m
alterparam span=0
alterparam swing=2m
alterparam center=$&mid
reset
tran 0.1n 0.5u
let half = mean(v(vdd)) / 2
meas tran delay_rise trig at=300.05n targ v(cmp) val=$&half rise=1 td=300n
meas tran delay_fall trig at=340.05n targ v(cmp) val=$&half fall=1 td=340n
let tdec_ns = delay_rise * 1e9
if delay_fall > delay_rise
  let tdec_ns = delay_fall * 1e9
end

let offset_mv = tran1.offset_mv
let offset_abs_mv = tran1.offset_abs_mv
let icmp_ua = tran1.icmp_ua
let sleep_na = tran1.sleep_na
print offset_mv offset_abs_mv tdec_ns icmp_ua sleep_na
.endc
.end
