Transimpedance, bandwidth and group delay
.include ../cells/armwake.spice
.param vdd=1.8 code=32 iph=0

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

* photodiode and pad, iph the mean photocurrent
iin 0 in dc {iph} ac 1
cpd in 0 250f
cpad in 0 100f

.include stored_code.inc
.include peak_setting.inc
.include gain_setting.inc
.include bias_idle.inc

xdut in outp outn en iref clk cal cmp code0 code1 code2 code3 code4 code5 ocode0 ocode1 ocode2 ocode3 ocode4 leg_mid leg_low peak0 peak1 peak2 vdd 0 armwake

* next stage
cloadp outp 0 50f
cloadn outn 0 50f

.control
save v(outp) v(outn)
ac dec 100 1meg 10g
wrdata ac.txt v(outp) v(outn)
.endc
.end
