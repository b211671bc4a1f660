* input pair headroom of the linear amplifier at VIN = 0

* The margin reads the model's saturation voltage through @m, so it needs the schematic netlist:
* the extracted netlist renumbers the devices.

* supplies and input
Vdd vdd 0 {vdd}
Vin vin 0 0

* block with the standard load
Xdut vdd 0 vin vout load isns isns_rtn sns sns linear_amp
Vload vout load 0
Rload load 0 100
Cload load 0 50p
Vsense isns_rtn 0 0

.control
set num_threads=1
op

* Source-drain voltage over the saturation voltage, for each input device: device x1 of the pair cell
* is the VIN side (drain ota_dp) and x2 the fb side (drain ota_dn)
foreach device 1 2
  let drain = v(xdut.ota_dp)
  if $device = 2
    let drain = v(xdut.ota_dn)
  end
  let source_drain = v(xdut.ota_tail) - drain
  let saturation = @m.xdut.xota_in.x{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let margin = 1000 * (source_drain - abs(saturation))
  echo "input_margin_mv = $&margin"
end
let output = v(load)
echo "output_v = $&output"
.endc
.end
