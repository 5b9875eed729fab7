Noolin gain, S11 and noise figure against frequency at one code

.include circuits/noolin.sp
.include benches/mixer_load.sp
.include benches/code.sp
.include benches/enable.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}

* SOURCE AND LOAD
* The source is a 1 V wave behind 50 ohm, so the incident wave is 0.5 V and S11 = 2 v(rfin) - 1,
* as in the S-parameter bench. The source resistor is noiseless, and its 290 K noise is put into
* the noise factor below, because ngspice heats every resistor to the corner temperature.
Vsource source 0 dc 0 ac 1
Rsource source rfin 50 noisy=0
Xdut rfin out vdd 0 code0 code1 code2 code3 en noolin
Xload out vddm 0 mixer_load

.control
set num_threads=1
option klu=0

* CODE AS APPLIED
* The code comes in as a parameter, so the bench reads it back from the pins.
op
let code_applied = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3))/v(vdd)
print code_applied
destroy all

* BELOW, IN AND ABOVE THE BAND
foreach piece 1 2 3
  if $piece = 1
    set sweep = ( lin 4 4g 5.5g )
  end
  if $piece = 2
    set sweep = ( lin 26 6g 8.5g )
  end
  if $piece = 3
    set sweep = ( lin 5 9g 11g )
  end

  ac $sweep
  let megahertz = floor(frequency/1e6 + 0.5)
  let gain = db(mag(v(out))/0.5)
  let s11 = db(mag(2*v(rfin) - 1))
  let points = length(megahertz)
  let index = 0
  while index < points
    let f_now = megahertz[index]
    let gain_now = gain[index]
    let s11_now = s11[index]
    echo "gain_db_$&f_now = $&gain_now"
    echo "s11_db_$&f_now = $&s11_now"
    let index = index + 1
  end
  destroy all

  noise v(out) Vsource $sweep
  setplot noise1
  let megahertz = floor(frequency/1e6 + 0.5)
  let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
  let points = length(megahertz)
  let index = 0
  while index < points
    let f_now = megahertz[index]
    let nf_now = nf[index]
    echo "nf_db_$&f_now = $&nf_now"
    let index = index + 1
  end
  destroy all
end
echo "frequency sweep done"
.endc
.end
