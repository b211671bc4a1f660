* sense current against the output current on a large step

* Use KLU, because Sparse stalls on the wire resistors of the RC-extracted output arrays.
.option klu

* supplies and input: 0.1 to 0.9 V at 1 us
Vdd vdd 0 {vdd}
Vin vin 0 pulse(0.1 0.9 1u 1n 1n 4u 20u)

* block with the standard load, VFB on the load side of the meter
Xdut vdd 0 vin vout load isns isns_rtn sns sns linear_amp
Vload vout load 0
Rload load 0 100
Cload load 0 50p
Vsense isns_rtn 0 0

.control
set num_threads=1
tran 1n 3u 0 1n

* error of N * I(sense) against I(load) after the rising edge, in %
let sense_ratio = 4
let shortfall = 100 * (1 - sense_ratio * i(vsense) / i(vload))
meas tran sense_low_pct max shortfall from=1.0u to=3u
meas tran sense_high_pct min shortfall from=1.0u to=3u

* time from the edge until the shortfall stays within 5 %, and until VOUT stays within 1 %
meas tran high_level find v(vout) at=3u
let output_error = 100 * abs(v(vout) / high_level - 1)
let sense_last = 1u
let output_last = 1u
let index = 0
while index < length(time)
  if time[index] > 1u
    if abs(shortfall[index]) > 5
      let sense_last = time[index]
    end
    if output_error[index] > 1
      let output_last = time[index]
    end
  end
  let index = index + 1
end
let sense_settle = (sense_last - 1u) * 1e9
let output_settle = (output_last - 1u) * 1e9
echo "sense_settle_ns = $&sense_settle"
echo "output_settle_ns = $&output_settle"
.endc
.end
