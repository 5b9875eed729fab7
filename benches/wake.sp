Noolin supply current in power-down and wake-up from en

.include circuits/noolin.sp
.include benches/mixer_load.sp
.include benches/code.sp

* en rises at edge. The tone starts tone_lead ahead of the window, which opens wake_limit after
* the edge and holds 40 periods.
.param edge=300n
.param wake_limit=1u
.param tone_lead=3n
.param frequency=7.25g
.csparam edge={edge}
.csparam wake_limit={wake_limit}
.param emf={2*sqrt(2*50*1e-6)}                        ; -30 dBm available from 50 ohm

* SUPPLIES
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}

* EN
* The edge rides on a held level. The settled operating point is taken with the hold at VDD, and
* the transient starts from power-down with the hold at 0 V.
Ven_edge en_drive en_hold pwl(0 0 {edge} 0 {edge + 100p} {vdd})
Ven_hold en_hold 0 dc {vdd}
Ren en_drive en 1k

* SOURCE AND LOAD
Vsource source 0 dc 0 sin(0 {emf} {frequency} {edge + wake_limit - tone_lead}) ac 1
Rsource source rfin 50
Xdut rfin out vdd 0 code0 code1 code2 code3 en noolin
Xload out vddm 0 mixer_load

* BAND PROBES
* Each line's band is found at the corner from a small current into it, which moves the line by
* a few mV and the gain by a few hundredths of a dB. The idac gate is named as the flat
* extraction names it. A probe that names no net makes a new floating node at 0 V, so the deck
* stops below if a settled line reads under 0.1 V.
Iprobe_vb1 0 xdut.xcore.vb1 dc 0
Iprobe_vb2 0 xdut.xcore.vb2 dc 0
Iprobe_idac_gate 0 xdut.xcore.xbias_idac_gate dc 0
Iprobe_vpd 0 xdut.vpd dc 0

* STEP CONTROL
* ngspice keeps long steps through a delayed sine, so this pulse train puts a breakpoint every
* 4 ps from the tone's start on.
Vmark mark 0 pulse(0 1 {edge + wake_limit - tone_lead} 4p 4p 4p 16p)
Rmark mark 0 1k

.control
set num_threads=1
option method=gear reltol=1e-4

* SETTLED LINES AND GAIN, en high
op
let settled_ma = -i(vdd)*1e3
print settled_ma
let level = v(xdut.xcore.vb1)
set settled_vb1 = "$&level"
let level = v(xdut.xcore.vb2)
set settled_vb2 = "$&level"
let level = v(xdut.xcore.xbias_idac_gate)
set settled_idac_gate = "$&level"
let level = v(xdut.vpd)
set settled_vpd = "$&level"
foreach line $settled_vb1 $settled_vb2 $settled_idac_gate $settled_vpd
  if $line < 0.1
    echo "wake: a settled line reads $line V, so a probe names no net"
    quit 1
  end
end
destroy all
ac lin 1 7.25g 7.25g
let gain_now = db(mag(v(out))/0.5)
set settled_gain = "$&gain_now"
destroy all

* BANDS
* A band is the offset of a line from its settled level that moves the gain by a quarter of the
* 1 dB allowed, so that the four lines together stay within 1 dB. It is capped at 50 mV, where
* the small-signal slope no longer says enough.
alter iprobe_vb1 dc = 2u
op
let level = v(xdut.xcore.vb1) - $settled_vb1
set shift = "$&level"
destroy all
ac lin 1 7.25g 7.25g
let change = abs(db(mag(v(out))/0.5) - $settled_gain) + 1e-9
let band = 0.25*abs($shift)/change
let band = (band + 50m - abs(band - 50m))/2
set band_vb1 = "$&band"
alter iprobe_vb1 dc = 0
destroy all
alter iprobe_vb2 dc = 20u
op
let level = v(xdut.xcore.vb2) - $settled_vb2
set shift = "$&level"
destroy all
ac lin 1 7.25g 7.25g
let change = abs(db(mag(v(out))/0.5) - $settled_gain) + 1e-9
let band = 0.25*abs($shift)/change
let band = (band + 50m - abs(band - 50m))/2
set band_vb2 = "$&band"
alter iprobe_vb2 dc = 0
destroy all
alter iprobe_idac_gate dc = 2u
op
let level = v(xdut.xcore.xbias_idac_gate) - $settled_idac_gate
set shift = "$&level"
destroy all
ac lin 1 7.25g 7.25g
let change = abs(db(mag(v(out))/0.5) - $settled_gain) + 1e-9
let band = 0.25*abs($shift)/change
let band = (band + 50m - abs(band - 50m))/2
set band_idac_gate = "$&band"
alter iprobe_idac_gate dc = 0
destroy all
alter iprobe_vpd dc = 0.2u
op
let level = v(xdut.vpd) - $settled_vpd
set shift = "$&level"
destroy all
ac lin 1 7.25g 7.25g
let change = abs(db(mag(v(out))/0.5) - $settled_gain) + 1e-9
let band = 0.25*abs($shift)/change
let band = (band + 50m - abs(band - 50m))/2
set band_vpd = "$&band"
alter iprobe_vpd dc = 0
destroy all

* POWER-DOWN, EDGE AND TONE WINDOW
alter ven_hold dc = 0
save i(vdd) v(out) v(xdut.xcore.vb1) v(xdut.xcore.vb2) v(xdut.xcore.xbias_idac_gate) v(xdut.vpd)
let t_start = edge + wake_limit
let t_stop = t_start + 40/7.25e9
let t_off = edge - 100n
* $& writes six digits, 10 ps at 1.3 us, so the run goes on past the window, and the window's
* measures take its ends by vector name.
let t_end = t_stop + 20p
tran 2n $&t_end 0 2n

* OFF CURRENT, over the 100 ns before the edge
let idd = -i(vdd)
meas tran off_current avg idd from=$&t_off to=$&edge
let off_current_ua = off_current*1e6

* WAKE TIME
* The last sample outside any band; a line still outside at the end reads the whole run.
let outside = 0*time
let outside = outside + (abs(v(xdut.xcore.vb1) - $settled_vb1) gt $band_vb1)
let outside = outside + (abs(v(xdut.xcore.vb2) - $settled_vb2) gt $band_vb2)
let outside = outside + (abs(v(xdut.xcore.xbias_idac_gate) - $settled_idac_gate) gt $band_idac_gate)
let outside = outside + (abs(v(xdut.vpd) - $settled_vpd) gt $band_vpd)
let last = vecmax((outside gt 0)*time) - edge
let wake_us = (last + abs(last))/2*1e6

* TRIM LEVEL
* vpd back within half the DAC's smallest step (8.5 mV at ss_cold), printed beside the wake time
let last = vecmax((abs(v(xdut.vpd) - $settled_vpd) gt 4.25m)*time) - edge
let trim_settle_us = (last + abs(last))/2*1e6
let band_vb1_mv = $band_vb1*1e3
let band_vb2_mv = $band_vb2*1e3
let band_idac_gate_mv = $band_idac_gate*1e3
let band_vpd_mv = $band_vpd*1e3
print band_vb1_mv band_vb2_mv band_idac_gate_mv band_vpd_mv
print off_current_ua wake_us trim_settle_us

* TONE GAIN AT THE WAKE LIMIT
let w = 2*pi*7.25e9
let in_phase = v(out)*cos(w*time)
let quadrature = v(out)*sin(w*time)
meas tran sum_in_phase integ in_phase from=t_start to=t_stop
meas tran sum_quadrature integ quadrature from=t_start to=t_stop
let amplitude = 2*sqrt(sum_in_phase^2 + sum_quadrature^2)/(t_stop - t_start)
let incident = sqrt(2*50*1e-6)
let gain_db = 20*log10(amplitude/incident)
let settled_gain_db = $settled_gain
let gain_error_db = abs(gain_db - settled_gain_db)
print gain_db settled_gain_db gain_error_db
.endc
.end
