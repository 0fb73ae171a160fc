CTLE and final stage driven at V1, for the model
.include ../cells/first_stage.spice
.include ../cells/ctle.spice
.include ../cells/final_stage.spice
.include ../cells/offset_dac.spice
.include ../cells/comparator.spice
.param vdd=1.8 code=32

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

* photodiode and pad
iin 0 in dc 0
cpd in 0 250f
cpad in 0 100f

.include stored_code.inc
.include peak_setting.inc
.include bias_idle.inc

* front end, wired as the top cell but for the drive at V1
xfirst in v1_first v1_first en vdd 0 first_stage
xctle v1 outp peak0 peak1 peak2 en vdd 0 ctle
xfinal outp outn outn en vdd 0 final_stage
xdac in iref code0 code1 code2 code3 code4 code5 en vdd 0 offset_dac
xcmp outp outn clk cal en cmp vdd 0 comparator
cw_in in 0 3f
cw_v1 v1_first 0 3f
cw_outp outp 0 3f
cw_outn outn 0 3f

* The first stage still sets the DC level of V1 through the choke, while the AC drive comes through the
* 1 F coupling capacitor, so the CTLE sees its own operating point and a stiff 1 V test signal.
lchoke v1_first v1 1
ccouple v1_drive v1 1
vdrive v1_drive 0 dc 0 ac 1

* next stage
cloadp outp 0 50f
cloadn outn 0 50f

.control
set num_threads=1
save v(v1) v(outp) v(outn)

* differential output per volt at V1
ac dec 50 1meg 10g
let diff = v(outp) - v(outn)
wrdata model_ctle.txt diff
.endc
.end
