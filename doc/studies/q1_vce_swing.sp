Q1 Vce at full swing, one half stage
* corner fast_cold
.lib cornerHBT.lib hbt_bcs
.param vcc=3.78 lift=0

* output collector
Vcol col swing dc {vcc-0.9+lift}
Vout swing 0 dc 0 sin(0 0.5 10g 0 0 180)
XQ1 col cas_base q1_emitter 0 npn13G2 Nx=4

* cascode base network
Vcas vcas 0 dc {vcc-1.35}
Rdamp vcas cas_base 20
Ccas cas_base 0 0.3p

* input device
Vbase q2_base drive dc 0.97
Vin drive 0 dc 0 sin(0 0.0962 10g)
XQ2 q1_emitter q2_base q2_emitter 0 npn13G2 Nx=4

* Use an ideal resistor for the R bank. The bisection below sets the current at each corner.
Rdeg q2_emitter 0 14

.control
set num_threads=1

foreach case fast_cold fast_cold_lift tt

* raise collector 50 mV
  set celsius = -40
  strcmp other $case fast_cold_lift
  if $other = 0
    alterparam lift = 0.05
  end

* Set the HBT parameters to their typical values, because one deck loads only one section of cornerHBT.lib.
  strcmp other $case tt
  if $other = 0
    foreach name vbic_cje vbic_cjc vbic_cjcp vbic_is vbic_ibei vbic_re vbic_rcx vbic_rbx vbic_tf
      alterparam $name = 1
    end
    alterparam vcc = 3.6
    alterparam lift = 0
    set celsius = 27
  end
  reset
  option temp = $celsius

* bisect base for 6 mA
  set low = 0.80
  set high = 1.10
  repeat 24
    let middle = ($low + $high) / 2
    alter vbase dc = $&middle
    op
    if -i(vcol) gt 6m
      set high = "$&middle"
    else
      set low = "$&middle"
    end
  end

* print rest point
  let q1_vce = v(col) - v(q1_emitter)
  let q1_vbe = v(cas_base) - v(q1_emitter)
  let q2_vce = v(q1_emitter) - v(q2_emitter)
  let current_ma = -i(vcol) * 1000
  echo "{$case}.q2_base_v = $&v(q2_base)"
  echo "{$case}.current_ma = $&current_ma"
  echo "{$case}.rest.q1_vbe = $&q1_vbe"
  echo "{$case}.rest.q1_vce = $&q1_vce"
  echo "{$case}.rest.q2_vce = $&q2_vce"

* sweep output swing
  foreach peak 0.5 0.65
    let input_peak = $peak / 5.2
    alter @vout[sin] = [ 0 $peak 10g 0 0 180 ]
    alter @vin[sin] = [ 0 $&input_peak 10g 0 0 0 ]
    tran 0.5p 1.5n 0 0.5p
    let window = time ge 1.2n
    let q1_peak = vecmax((v(col) - v(q1_emitter)) * window)
    let q2_peak = vecmax((v(q1_emitter) - v(q2_emitter)) * window)
    echo "{$case}.swing_{$peak}.q1_vce_peak = $&q1_peak"
    echo "{$case}.swing_{$peak}.q2_vce_peak = $&q2_peak"
  end
  destroy all
end
.endc
.end
