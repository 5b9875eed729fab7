Noolin noise figure over every code

.include circuits/noolin.sp
.include benches/mixer_load.sp
.include benches/code.sp
.include benches/enable.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}

* SOURCE AND LOAD
* ngspice heats every resistor to the corner temperature, so the source resistor is
* noiseless and its 290 K noise is put into the noise factor below.
Vsource source 0 dc 0 ac 1
Rsource source rfin 50 noisy=0
Xdut rfin out vdd 0 code0 code1 code2 code3 en noolin
Xload out vddm 0 mixer_load

.control
set num_threads=1
option klu=0
set nf_worst = -1000

* CONTRIBUTIONS AT THE DEFAULT CODE
* Output noise of each device at 7.25 GHz, V/sqrt(Hz), with the gain to set them
* against the source's own noise.
noise v(out) Vsource lin 1 7.25g 7.25g 1
setplot noise1
let gain_to_out = onoise_spectrum/inoise_spectrum
print gain_to_out onoise_spectrum inoise_spectrum
print all
destroy all

foreach code_value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code_value
  reset
  noise v(out) Vsource lin 11 6g 8.5g
  setplot noise1
  let nf_code = vecmax(10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50)))
  if nf_code > $nf_worst
    set nf_worst = "$&nf_code"
  end
  echo "code $code_value: NF $&nf_code dB"
  destroy all
end

let nf_max_db = $nf_worst
print nf_max_db
.endc
.end
