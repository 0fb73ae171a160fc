Final stage transimpedance and bandwidth
.include ../cells/final_stage.spice
.param vdd=1.8

vdd vdd 0 {vdd}
ven en 0 {vdd}

* CTLE output stand-in
iin 0 outp dc 0 ac 1
cctle outp 0 40f

xdut outp outn outn en vdd 0 final_stage

* next stage
cloadp outp 0 50f
cloadn outn 0 50f

.control
ac dec 50 1meg 20g
let z = mag(v(outp) - v(outn))
meas ac z2_ohm find z at=1meg
let zn = z / z2_ohm
meas ac bw2 when zn=0.7071 fall=1
meas ac zpeak max zn
let bw2_mhz = bw2 / 1e6
print bw2_mhz
.endc
.end
