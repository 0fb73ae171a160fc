Burst operation: power-on, search, sleep, wake-up and first burst
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/armwake.spice
.include search_logic.inc
.include light_burst.inc
.param vdd=1.8

* supply ramp in 200 ns with EN high; EN low from 1.9 us to 2.2 us
vdd_main vdd_main 0 pwl(0 0 200n {vdd})
ven en_src 0 pwl(0 0 200n {vdd} 1.9u {vdd} 1.9001u 0 2.2u 0 2.2001u {vdd})
ren en_src en 1k

* reset held 200 ns after the ramp
vrst rst_src 0 pwl(0 0 400n 0 400.1n {vdd})
rrst rst_src rst_n 1k

* 25 MHz clock, rising edges at 20 ns + k x 40 ns
vclk clk_src 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
rclk clk_src clk 50

* peaking setting
.include peak_setting.inc

* bias generator follows EN, a mirror output of 1 MOhm and 1 pF ramping in 5 ns
iref_main 0 iref_main pwl(0 0 200n 40u 1.9u 40u 1.905u 0 2.2u 0 2.205u 40u)
rref_main iref_main 0 1meg
cref_main iref_main 0 1p

* front end with the search logic, and the first burst
xlight in light_burst
cpd in 0 250f
cpad in 0 100f
xdut in outp outn en iref_main clk cal cmp code0 code1 code2 code3 code4 code5 peak0 peak1 peak2 vdd_main 0 armwake
xlogic clk rst_n en cmp code0 code1 code2 code3 code4 code5 cal done clipped search_logic
cloadp outp 0 50f
cloadn outn 0 50f

.control
set num_threads=1
save v(outp) v(outn) i(vdd_main) v(done) v(clipped) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(vdd_main)
tran 20p 2.62u 0 50p
let diff_main = v(outp) - v(outn)
let idd_main = -i(vdd_main)
wrdata burst.txt diff_main idd_main
let half = v(vdd_main)/2
let bits = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half)
meas tran code_stored find bits at=2.15u
meas tran done_stored find v(done) at=2.15u
.endc
.end
