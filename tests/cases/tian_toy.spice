two-pole loop with a known phase margin, for the loop bench's formula
* gm*R = 100 with poles at 1 MHz and 100 MHz: unity gain at 78.6 MHz, 52.56 degrees
g1 a 0 lb_a 0 1m
r1 a 0 100k
c1 a 0 1.5915494p
e2 e 0 a 0 1
r2 e lb_b 1k
c2 lb_b 0 1.5915494p
vt lb_a lb_b dc 0 ac 0
it 0 lb_a dc 0 ac 0
.control
op
alter vt acmag = 1
alter it acmag = 0
ac dec 50 1k 10g
alter vt acmag = 0
alter it acmag = 1
ac dec 50 1k 10g
FORMULA
let maglo = mag(tlo)
let phlo = 180 / pi * cph(tlo)
meas ac ugf_lo_hz when maglo=1 fall=1
meas ac ph_lo find phlo at=ugf_lo_hz
let pm = 180 + ph_lo
let gain = maglo[0]
echo "pm_deg = $&pm"
echo "dc_gain = $&gain"
.endc
.end
