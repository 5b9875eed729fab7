Noolin output levels against input power, two tones or one

.include circuits/noolin.sp
.include benches/mixer_load.sp
.include benches/code.sp
.include benches/enable.sp

* The corner's gear integration leaves a spurious third-order product near -67 dBc at 2 ps
* steps on the extraction, so the two-tones run the trapezoidal rule, as in the trim bench.
.options method=trap

* tones = 2 holds 7.2 and 7.3 GHz, tones = 1 holds 7.25 GHz alone, each of pin dBm available
.param tones=2
.param pin=-20
.param emf={sqrt(8*50*1e-3*pow(10, pin/10))}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}

* SOURCE AND LOAD
Vtone1 tone1 0 dc 0 sin(0 {emf} {tones == 1 ? 7.25g : 7.2g})
Vtone2 tone2 tone1 dc 0 sin(0 {tones == 1 ? 0 : emf} 7.3g)
Rsource tone2 rfin 50
Xdut rfin out vdd 0 code0 code1 code2 code3 en noolin
Xload out vddm 0 mixer_load

* SWEEP AS APPLIED
* Both come in as parameters, so the bench reads them back from these sources.
Vtones tones_applied 0 {tones}
Rtones tones_applied 0 1k

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

op
let code_applied = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3))/v(vdd)
let tones_applied = v(tones_applied)
print code_applied tones_applied
let tones_round = floor(tones_applied + 0.5)
set tones_now = "$&tones_round"
destroy all

* The saves hold from here on. Each transient holds 2 ns of settling and a coherent
* window behind it (10 ns for the two tones, 8 ns for the one). The single tone goes on
* past -5 dBm, because the gain at tt has fallen only about 0.5 dB there. The steps are
* wide where the levels follow a straight line, since a transient near 0 dBm takes four
* times as long as one at -35 dBm.
save v(out)
if $tones_now = 2
  foreach level -35 -20 -15 -10 -5
    alterparam pin = $level
    reset
    tran 2p 12n 0 2p
    wrdata two_tone_{$level}.txt v(out)
    destroy all
  end
end
if $tones_now = 1
  foreach level -35 -15 -9 -6 -4 -2 0
    alterparam pin = $level
    reset
    tran 2p 10n 0 2p
    wrdata one_tone_{$level}.txt v(out)
    destroy all
  end
end
echo "power sweep done"
.endc
.end
