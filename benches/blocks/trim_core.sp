* trimcore: R2 of both core halves against trim code, read through the core at {vdd}
* A copy of M1 in diode sets VG, so M1 and M2 feed A and B without the amplifier. The
* chain takes no other current between A and N1, so V(A)/V(N1) is R2A/R2A2, and R2A2
* does not move with the code: the steps of that ratio are the steps of R2A.
Vdd VDD 0 {vdd}
Xdut VDD 0 VG N1 N2 VREF TG0 TG1 TG2 TG3 TG4 mbr_core
XMd VG VG VDD VDD sg13_lv_pmos w=20u l=15u ng=4
Ib VG 0 DC 2u
Rload VREF 0 300k

* TGk = NOT bit k of the code, rail to rail, as mbr_out drives them. The sweep runs the
* codes in Gray order, one bit a code, and ramps that bit over 0.4 of a step. Bits
* that jumped made the solver fall back on gmin stepping and pseudo-transient at most
* codes, and some samples ran for minutes.
Vstep step 0 0
.func nb(x) {floor(x + 1e-6)}
.func fr(x) {min(max((x - nb(x) - 0.3)/0.4, 0), 1)}
.func bit(x, k) {floor(x/pow(2, k)) - 2*floor(x/pow(2, k + 1))}
.func gb(x, k) {abs(bit(x, k) - bit(x, k + 1))}
Bg0 TG0 0 V = {vdd}*(1 - gb(nb(v(step)), 0) - (gb(nb(v(step)) + 1, 0) - gb(nb(v(step)), 0))*fr(v(step)))
Bg1 TG1 0 V = {vdd}*(1 - gb(nb(v(step)), 1) - (gb(nb(v(step)) + 1, 1) - gb(nb(v(step)), 1))*fr(v(step)))
Bg2 TG2 0 V = {vdd}*(1 - gb(nb(v(step)), 2) - (gb(nb(v(step)) + 1, 2) - gb(nb(v(step)), 2))*fr(v(step)))
Bg3 TG3 0 V = {vdd}*(1 - gb(nb(v(step)), 3) - (gb(nb(v(step)) + 1, 3) - gb(nb(v(step)), 3))*fr(v(step)))
Bg4 TG4 0 V = {vdd}*(1 - gb(nb(v(step)), 4) - (gb(nb(v(step)) + 1, 4) - gb(nb(v(step)), 4))*fr(v(step)))

.control
set num_threads=1
* A step is 0.4% of R2 and the row's margin a hundredth of that: the sign-off reltol of
* 1e-4 leaves the ratios' own error at a quarter of the margin.
option reltol=1e-6 vntol=1e-9
save v(VDD) v(xdut.a) v(xdut.b) v(N1) v(N2) v(TG0) v(TG1) v(TG2) v(TG3) v(TG4)
dc vstep 0 31.02 0.05
if length(v(N1)) < 621
  echo "trimcore: the code sweep did not finish"
  quit 1
end

* R2 of each half over its R2A2 or R2B2, put in code order, steps against the centre
let half = v(VDD)[0]/2
let codes = 16*(v(TG4) lt half) + 8*(v(TG3) lt half) + 4*(v(TG2) lt half) + 2*(v(TG1) lt half) + (v(TG0) lt half)
let ra = vector(32)*0 - 1
let rb = vector(32)*0 - 1
let i = 0
while i < 32
  let at = 20*i
  let k = codes[at]
  let ra[k] = v(xdut.a)[at]/v(N1)[at]
  let rb[k] = v(xdut.b)[at]/v(N2)[at]
  if k eq 16
    let n1_code16_v = v(N1)[at]
  end
  let i = i + 1
end
if vecmin(ra) <= 0 or vecmin(rb) <= 0
  echo "trimcore: a code was not reached"
  quit 1
end
let rac = (ra[15] + ra[16])/2
let rbc = (rb[15] + rb[16])/2
let sta = 100*(ra[1,31] - ra[0,30])/rac
let stb = 100*(rb[1,31] - rb[0,30])/rbc
let max_step_a_pct = vecmax(sta)
let max_step_b_pct = vecmax(stb)
let max_step_pct = max_step_a_pct
if max_step_b_pct > max_step_pct
  let max_step_pct = max_step_b_pct
end
let min_step_pct = vecmin(sta)
if vecmin(stb) < min_step_pct
  let min_step_pct = vecmin(stb)
end
let r2a_code0_pct = 100*(ra[0]/rac - 1)
let r2a_code31_pct = 100*(ra[31]/rac - 1)
let r2b_code0_pct = 100*(rb[0]/rbc - 1)
let r2b_code31_pct = 100*(rb[31]/rbc - 1)
print max_step_pct min_step_pct max_step_a_pct max_step_b_pct
print r2a_code0_pct r2a_code31_pct r2b_code0_pct r2b_code31_pct n1_code16_v
.endc
.end
