Loop gain of the first and final stages
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/armwake.spice
.include ../cells/first_stage.spice
.include ../cells/final_stage.spice
.param vdd=1.8

* Each loop is broken by Tian's method. The feedback resistor inside the stage is opened after the
* operating point, and an equal kit resistor outside carries the loop through the probe.

vdd vdd 0 {vdd}
ven en 0 {vdd}

* first stage, photodiode and pad at its input, CTLE input stand-in at its output
cpd in 0 250f
cpad in 0 100f
xfirst in v1 en vdd 0 first_stage
cnext v1 0 60f
xrf1 f1 in 0 sky130_fd_pr__res_high_po w=0.69 l=18
vprobe1 v1 f1 dc 0 ac 0
iprobe1 0 v1 dc 0 ac 0

* final stage with both outputs loaded
xfinal outp outn en vdd 0 final_stage
cprev outp 0 40f
cloadp outp 0 50f
cloadn outn 0 50f
xrf2 f2 outp 0 sky130_fd_pr__res_high_po w=1.41 l=8
vprobe2 outn f2 dc 0 ac 0
iprobe2 0 outn dc 0 ac 0

.control
op
alter @r.xfirst.xrf.rbody[resistance] = 1e12
alter @r.xfinal.xrf.rbody[resistance] = 1e12

* voltage injection
alter vprobe1 acmag=1
alter vprobe2 acmag=1
ac dec 40 1meg 100g
* current injection
alter vprobe1 acmag=0
alter vprobe2 acmag=0
alter iprobe1 acmag=1
alter iprobe2 acmag=1
ac dec 40 1meg 100g

let t1 = -1/(1-1/(2*(ac1.i(vprobe1)*ac2.v(v1)-ac1.v(v1)*ac2.i(vprobe1))+ac1.v(v1)+ac2.i(vprobe1)))
let t2 = -1/(1-1/(2*(ac1.i(vprobe2)*ac2.v(outn)-ac1.v(outn)*ac2.i(vprobe2))+ac1.v(outn)+ac2.i(vprobe2)))
let g1 = db(t1)
let g2 = db(t2)
let p1 = 180 + 180/pi*cph(t1)
let p2 = 180 + 180/pi*cph(t2)
let t1_dc = g1[0]
let t2_dc = g2[0]
meas ac fu_first when g1=0 fall=1
meas ac fu_final when g2=0 fall=1
meas ac pm_first_deg find p1 when g1=0 fall=1
meas ac pm_final_deg find p2 when g2=0 fall=1
print t1_dc t2_dc
.endc
.end
