* replica ratio of the output-stage arrays at matched drain voltage

* Use KLU: with Sparse, one sweep over the wire resistors of the extracted arrays (15,000 then) had not
* finished after a minute.
.option klu

* supplies
Vdd vdd 0 {vdd}

* output PMOS: gate swept, both drains forced to vdd - vds
* out_pmos ports: D DS G S SUB, its body joined to its source by butted taps
Xp dp dsp gp vdd 0 out_pmos
Vgp gp 0 0
Vdp dp 0 {vdd - 0.1}
Vdsp dsp 0 {vdd - 0.1}

* output NMOS: gate swept, both drains forced to vds
Xn dn dsn gn 0 0 out_nmos
Vgn gn 0 0
Vdn dn 0 0.1
Vdsn dsn 0 0.1

.control
set num_threads=1
let sense_ratio = 4
op
let supply = v(vdd)
set supply = "$&supply"

* PMOS at every drain voltage and load current
foreach vds 0.1 0.5 1.0 2.0
  let vd = $supply - $vds
  alter vdp dc = vd
  alter vdsp dc = vd
  dc vgp 0 $supply 0.02
  foreach load 1m 3m 10m 30m
    meas dc gate_pmos when i(vdp)=$load
    meas dc replica_pmos find i(vdsp) when i(vdp)=$load
    let error = 100 * (sense_ratio * replica_pmos / $load - 1)
    echo "pmos at vds $vds and load $load"
    echo "ratio_error_pct = $&error"
  end
  if $vds = 2.0
    meas dc replica_light find i(vdsp) when i(vdp)=1m
    let light = 100 * (sense_ratio * replica_light / 1m - 1)
    echo "pmos_light_error_pct = $&light"
  end
  if $vds = 0.1
    meas dc replica_heavy find i(vdsp) when i(vdp)=30m
    let heavy = 100 * (sense_ratio * replica_heavy / 30m - 1)
    echo "pmos_heavy_error_pct = $&heavy"
  end
end

* NMOS from class-AB current up to what its gate reaches at VDD on ss
foreach vds 0.1 0.5 1.0 2.0
  alter vdn dc = $vds
  alter vdsn dc = $vds
  dc vgn 0 $supply 0.02
  let main_current = -i(vdn)
  let replica_current = -i(vdsn)
  set loads = ( 0.1m 0.3m 1m 3m )
  if $vds > 0.3
    set loads = ( 0.1m 0.3m 1m 3m 10m )
  end
  if $vds > 1.5
    set loads = ( 0.1m 0.3m 1m 3m 10m 30m )
  end
  foreach load $loads
    meas dc gate_nmos when main_current=$load
    meas dc replica_nmos find replica_current when main_current=$load
    let error = 100 * (sense_ratio * replica_nmos / $load - 1)
    echo "nmos at vds $vds and load $load"
    echo "ratio_error_pct = $&error"
  end
  if $vds = 0.1
    meas dc replica_class_ab find replica_current when main_current=0.3m
    let class_ab = 100 * (sense_ratio * replica_class_ab / 0.3m - 1)
    echo "nmos_light_error_pct = $&class_ab"
  end
end
.endc
.end
