* OFDM envelope through the linear amplifier

* Use KLU, because Sparse stalls on the wire resistors of the RC-extracted output arrays.
.option klu

* Envelope files of tests/cases/envelope, written by python3 benches/envelope_wave.py. One block is run twice,
* with shaping = 0 (plain) and 1 (Doherty), because that takes less time than one run of two blocks.
.param shaping=0
Aplain %v([plain]) plain_wave
.model plain_wave filesource (file="$ROOT/tests/cases/envelope/plain.pwl" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
Adoherty %v([doherty]) doherty_wave
.model doherty_wave filesource (file="$ROOT/tests/cases/envelope/doherty.pwl" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

* supplies and input
* Keep the parentheses, because ngspice reads {1 - shaping} in a B source as 1 - {shaping}.
Vdd vdd 0 {vdd}
Bin vin 0 v = (1 - {shaping}) * v(plain) + {shaping} * v(doherty)

* block with the standard load
Xdut vdd 0 vin vout load isns isns_rtn sns sns linear_amp
Vload vout load 0
Rload load 0 100
Cload load 0 50p
Vsense isns_rtn 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run 1 us of lead-in and 10 us of envelope
* Hold the step to the 2 ns of the files, because filesource sets no breakpoints at their points.
tran 1n 11u 0 2n
linearize v(vin) v(vout)
wrdata envelope_plain.txt v(vin) v(vout)

* run again with the Doherty shaping
alterparam shaping=1
reset
tran 1n 11u 0 2n
linearize v(vin) v(vout)
wrdata envelope_doherty.txt v(vin) v(vout)
.endc
.end
