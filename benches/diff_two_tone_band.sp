Noolin differential two-tone at one pair of tones, input power, code, time step and gain mode

.include circuits/noolin_diff.sp
.include benches/mixer_load_diff.sp
.include benches/code.sp
.include benches/enable.sp
.include benches/gain.sp

* The corner's gear integration leaves a spurious third-order product on the extraction, so
* the two-tone runs the trapezoidal rule, as in the single-ended deck.
.options method=trap

* The lower tone lies at frequency and the upper 100 MHz above. pin is the power of one tone
* available from the 100 ohm differential source, so each side's emf is half the differential one.
* Both tones must be multiples of 100 MHz for the 10 ns window to be coherent.
.param frequency=7.2g
.param pin=-20
.param step=2p
.param emf={sqrt(8*100*1e-3*pow(10, pin/10))}
.csparam step={step}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}

* SOURCE AND LOAD
* An ideal balun: the two tones in series on the positive side, their inverse on the negative.
Vtone1 tone1 0 dc 0 sin(0 {emf/2} {frequency})
Vtone2 tone_p tone1 dc 0 sin(0 {emf/2} {frequency + 100meg})
Einvert tone_n 0 tone_p 0 -1
Rsource_p tone_p rfin_p 50
Rsource_n tone_n rfin_n 50
Xdut rfin_p rfin_n out_p out_n vdd 0 code0 code1 code2 code3 gain en noolin_diff
Xload out_p out_n vddm 0 mixer_load_diff

* SETTINGS AS APPLIED
* They come in as parameters, so the bench reads them back from these sources.
Vfrequency frequency_applied 0 {frequency/1g}
Rfrequency frequency_applied 0 1k
Vpin pin_applied 0 {pin}
Rpin pin_applied 0 1k
Vstep step_applied 0 {step/1p}
Rstep step_applied 0 1k

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

op
let code_applied = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3))/v(vdd)
let gain_mode_applied = v(gain)/v(vdd)
let frequency_ghz_applied = v(frequency_applied)
let pin_dbm_applied = v(pin_applied)
let step_ps_applied = v(step_applied)
print code_applied gain_mode_applied frequency_ghz_applied pin_dbm_applied step_ps_applied
destroy all

* 2 ns of settling and a coherent 10 ns window behind it
save v(out_p) v(out_n)
tran $&step 12n 0 $&step
let out_diff = v(out_p) - v(out_n)
wrdata two_tone.txt out_diff
rusage time
echo "two-tone band done"
.endc
.end
