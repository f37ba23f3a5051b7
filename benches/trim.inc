* rc trim code of the corner, from the kit's passive corner and the temperature

* rppd sheet and mim area capacitance against their typical values, times the rppd temperature drift
* The drawn integrator1 adds about 1.4% to C1 in wiring, which its extraction shows at every corner.
.param rc_process = {1.014*rsh_rppd/260*cap_carea/1.5e-15}
.func rc_ratio(t) {rc_process*(1 + 170e-6*(t - 27) + 0.4e-6*(t - 27)*(t - 27))}

* C = Cnom (0.77 + code/30), so the code that brings RC back nearest to nominal
.func trim_code(t) {max(0, min(15, floor((1/rc_ratio(t) - 0.77)*30 + 0.5)))}
.func trim_bit(t, weight) {floor(trim_code(t)/weight) - 2*floor(trim_code(t)/(2*weight))}

* trim pins, static logic levels of the shared supply as the host's logic drives them, so
* a high pin carries the supply's ripple
btrim3 trim3_drive 0 v={trim_bit(temper, 8)}*v(vdd)
btrim2 trim2_drive 0 v={trim_bit(temper, 4)}*v(vdd)
btrim1 trim1_drive 0 v={trim_bit(temper, 2)}*v(vdd)
btrim0 trim0_drive 0 v={trim_bit(temper, 1)}*v(vdd)
rtrim3 trim3_drive trim3 {rsource}
rtrim2 trim2_drive trim2 {rsource}
rtrim1 trim1_drive trim1 {rsource}
rtrim0 trim0_drive trim0 {rsource}
btrimcode trim_code 0 v={trim_code(temper)}
