* small steps of the linear amplifier without its resistive load

* Use KLU, because Sparse stalls on the wire resistors of the RC-extracted output arrays.
.option klu

* supplies and input: 0.5 to 0.52 V at 1 us, back at 5 us
Vdd vdd 0 {vdd}
Vin vin 0 pulse(0.5 0.52 1u 1n 1n 4u 40u)

* block with the 100 ohm removed; the capacitor is set before each run
Xdut vdd 0 vin vout load isns isns_rtn sns sns linear_amp
Vload vout load 0
Cload load 0 0
Vsense isns_rtn 0 0

.control
set num_threads=1

foreach capacitance 0 50p
  alter cload c = $capacitance
  tran 0.5n 9u 0 2n

  * compare each edge's peak with the levels before it and at its end
  meas tran initial find v(vout) at=0.999u
  meas tran high find v(vout) at=4.999u
  meas tran final find v(vout) at=9u
  meas tran peak max v(vout) from=1u to=5u
  meas tran dip min v(vout) from=5u to=9u
  let rising = 100 * (peak - high) / (high - initial)
  let falling = 100 * (final - dip) / (high - final)
  echo "step_unloaded with $capacitance load, rising then falling"
  echo "overshoot_pct = $&rising"
  echo "overshoot_pct = $&falling"
end
.endc
.end
