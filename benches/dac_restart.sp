Offset DAC restart after enable
.include ../cells/offset_dac.spice
.param vdd=1.8
.param code=32

* code bits
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit5={floor(code/32) - 2*floor(code/64)}

vdd vdd 0 {vdd}

* first-stage trip point, which tracks half the supply over the corners
vin in 0 {vdd/2}

* enable at 20 ns, with the reference current following it
ven en_drive 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_drive en 1k

* bias generator, a mirror output of 1 MOhm and 1 pF ramping in 5 ns
iref 0 iref pwl(0 0 20n 0 25n 40u)
rref iref 0 1meg
cref iref 0 1p

* code pins

vc0 code0_drive 0 {vdd*bit0}
vc1 code1_drive 0 {vdd*bit1}
vc2 code2_drive 0 {vdd*bit2}
vc3 code3_drive 0 {vdd*bit3}
vc4 code4_drive 0 {vdd*bit4}
vc5 code5_drive 0 {vdd*bit5}
rc0 code0_drive code0 1k
rc1 code1_drive code1 1k
rc2 code2_drive code2 1k
rc3 code3_drive code3 1k
rc4 code4_drive code4 1k
rc5 code5_drive code5 1k

xdut in iref code0 code1 code2 code3 code4 code5 en vdd 0 offset_dac

.control
save vin#branch vdd#branch
tran 25p 200n 0 50p

* net current into IN and supply current
let net = vin#branch * 1e6
let idd = -vdd#branch * 1e6
let idd_sleep = idd * 1000
meas tran net_ua avg net from=180n to=200n
meas tran idd_ua avg idd from=180n to=200n
meas tran sleep_na avg idd_sleep from=5n to=19n
meas tran net50_ua find net at=70n
let err50_ua = abs(net50_ua - net_ua)

* last time the net current is more than 2 uA from settled
let outside = time * (abs(net - net_ua) gt 2)
let restart_ns = (vecmax(outside) - 20e-9) * 1e9
if restart_ns < 0
  let restart_ns = 0
end
print err50_ua restart_ns
.endc
.end
