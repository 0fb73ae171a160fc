* Peaking setting, driven through 1 kOhm with 100 ps edges
* Needs the parameter vdd. A bench that steps the setting gives peak_next and peak_last with their times;
* a code below 0 keeps the one before it.

* default code
.param peak=5

* steps, none unless a bench asks
.param peak_next=-1 peak_next_at=1 peak_last=-1 peak_last_at=2
.func peak_bit(setting, weight) {floor(setting/weight) - 2*floor(setting/(2*weight))}
.func peak_held(setting, before) {setting < 0 ? before : setting}

vpk0 pk0 0 pwl(0 {vdd*peak_bit(peak, 1)} {peak_next_at} {vdd*peak_bit(peak, 1)}
+ {peak_next_at + 100p} {vdd*peak_bit(peak_held(peak_next, peak), 1)} {peak_last_at} {vdd*peak_bit(peak_held(peak_next, peak), 1)}
+ {peak_last_at + 100p} {vdd*peak_bit(peak_held(peak_last, peak_held(peak_next, peak)), 1)})
vpk1 pk1 0 pwl(0 {vdd*peak_bit(peak, 2)} {peak_next_at} {vdd*peak_bit(peak, 2)}
+ {peak_next_at + 100p} {vdd*peak_bit(peak_held(peak_next, peak), 2)} {peak_last_at} {vdd*peak_bit(peak_held(peak_next, peak), 2)}
+ {peak_last_at + 100p} {vdd*peak_bit(peak_held(peak_last, peak_held(peak_next, peak)), 2)})
vpk2 pk2 0 pwl(0 {vdd*peak_bit(peak, 4)} {peak_next_at} {vdd*peak_bit(peak, 4)}
+ {peak_next_at + 100p} {vdd*peak_bit(peak_held(peak_next, peak), 4)} {peak_last_at} {vdd*peak_bit(peak_held(peak_next, peak), 4)}
+ {peak_last_at + 100p} {vdd*peak_bit(peak_held(peak_last, peak_held(peak_next, peak)), 4)})
rpk0 pk0 peak0 1k
rpk1 pk1 peak1 1k
rpk2 pk2 peak2 1k
