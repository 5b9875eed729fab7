Noolin differential noise figure over both modes and every code

.include circuits/noolin_diff.sp
.include benches/mixer_load_diff.sp
.include benches/code.sp
.include benches/enable.sp
.include benches/gain.sp
.include benches/diff_codes.sp
.csparam code_high_value={code_high}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}

* SOURCE, BALUN AND LOAD
* ngspice heats every resistor to the corner temperature, so the source resistor is
* noiseless and its 290 K noise is put into the noise factor below.
Vsource source 0 dc 0 ac 1
Rsource source primary 100 noisy=0

* BALUN
* An ideal transformer from E and F sources, 1:1 from the primary to the pair, with its centre
* tap on ground. It is a bench part and holds the inputs' common mode at 0 V.
Ebalun_p drive_p 0 primary 0 0.5
Ebalun_n drive_n 0 primary 0 -0.5
Vsense_p drive_p rfin_p 0
Vsense_n drive_n rfin_n 0
Fbalun_p primary 0 Vsense_p 0.5
Fbalun_n primary 0 Vsense_n -0.5

Xdut rfin_p rfin_n out_p out_n vdd 0 code0 code1 code2 code3 gain en noolin_diff
Xload out_p out_n vddm 0 mixer_load_diff

.control
set num_threads=1
option klu=0
set nf_high_worst = -1000
set nf_low_worst = -1000
set noise_done = ( )

* CONTRIBUTIONS AT THE HIGH MODE'S CODE
* Output noise of each device at 7.25 GHz, V/sqrt(Hz), with the gain to set them
* against the source's own noise.
alterparam gain_mode = 1
alterparam code = $&code_high_value
reset
noise v(out_p,out_n) Vsource lin 1 7.25g 7.25g 1
setplot noise1
let gain_to_out = onoise_spectrum/inoise_spectrum
print gain_to_out onoise_spectrum inoise_spectrum
print all
destroy all

foreach code_value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach gain_value 1 0
    alterparam code = $code_value
    alterparam gain_mode = $gain_value
    reset
    noise v(out_p,out_n) Vsource lin 11 6g 8.5g
    setplot noise1
    let nf_code = vecmax(10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*100)))
    set noise_done = ( $noise_done $&nf_code )
    if $gain_value = 1
      set mode_name = high
      if nf_code > $nf_high_worst
        set nf_high_worst = "$&nf_code"
      end
    else
      set mode_name = low
      if nf_code > $nf_low_worst
        set nf_low_worst = "$&nf_code"
      end
    end
    echo "code $code_value $mode_name: NF $&nf_code dB"
    destroy all
  end
end

* RUN COUNT
* A failed analysis leaves its vectors undefined and the worst values untouched.
if $#noise_done < 32
  echo "noise: $#noise_done of 32 noise runs finished"
  quit 1
end

let nf_high_max_db = $nf_high_worst
let nf_low_max_db = $nf_low_worst
print nf_high_max_db nf_low_max_db
.endc
.end
