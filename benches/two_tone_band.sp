Noolin two-tone at one pair of tones, input power, code and time step

.include circuits/noolin.sp
.include benches/mixer_load.sp
.include benches/code.sp
.include benches/enable.sp

* The corner's gear integration leaves a spurious third-order product on the extraction, so
* the two-tone runs the trapezoidal rule, as in the trim bench and the power sweep.
.options method=trap

* The lower tone lies at frequency and the upper 100 MHz above, each of pin dBm available.
* Both must be multiples of 100 MHz for the 10 ns window to be coherent.
.param frequency=7.2g
.param pin=-20
.param step=2p
.param emf={sqrt(8*50*1e-3*pow(10, pin/10))}
.csparam step={step}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}

* SOURCE AND LOAD
Vtone1 tone1 0 dc 0 sin(0 {emf} {frequency})
Vtone2 tone2 tone1 dc 0 sin(0 {emf} {frequency + 100meg})
Rsource tone2 rfin 50
Xdut rfin out vdd 0 code0 code1 code2 code3 en noolin
Xload out vddm 0 mixer_load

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
let frequency_ghz_applied = v(frequency_applied)
let pin_dbm_applied = v(pin_applied)
let step_ps_applied = v(step_applied)
print code_applied frequency_ghz_applied pin_dbm_applied step_ps_applied
destroy all

* 2 ns of settling and a coherent 10 ns window behind it
save v(out)
tran $&step 12n 0 $&step
wrdata two_tone.txt v(out)
rusage time
echo "two-tone band done"
.endc
.end
