PRBS15 burst through the Verilog-A model
.param vdd=1.8

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

* photodiode and pad, 32767 bits of 800 ps from 2 ns
* The light is read from a file that scripts/model_records.py writes into the run folder, because a PWL
* source of 33000 points is searched from its start at every time step and made the run seven times slower.
alight %id([0 in]) light_prbs15
.model light_prbs15 filesource (file="light_prbs15.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
cpd in 0 250f
cpad in 0 100f

* The card armwake_fit holds the fitted parameters and is written ahead of this line by scripts/model_records.py.
ndut in outp outn en vdd 0 armwake_fit

* next stage
cloadp outp 0 50f
cloadn outn 0 50f

.control
set num_threads=1
pre_osdi $ROOT/build/model/armwake.osdi
save v(outp) v(outn)
tran 25p 26.22u
let diff = v(outp) - v(outn)
wrdata model_prbs.txt diff
.endc
.end
