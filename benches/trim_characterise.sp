Noolin trim search, characterisation of the core at every code
* The run folder's characterise_setup.sp supplies the corner, the core and its cells.
.include characterise_setup.sp
.include trim_circuit.sp

.control
set wr_singlescale
set wr_vecnames
option keepopinfo

* Every analysis otherwise keeps all 5,500 vectors of the extraction, and each let and
* wrdata then searches them by name.
save v(vdd) v(vpd) v(ld_return) v(code0_drive) v(code1_drive) v(code2_drive) v(code3_drive)
save v(rfin) v(s) v(x) v(y) v(out) v(xcore.vb1) v(xcore.xpd_gate) v(xcore.vb2) i(vsense_r) i(vsense_s) i(vsense_x) i(vsense_y) i(vsense_o) i(vsense_dd)

* SUPPLY AND DEFAULT CODE
op
let level = v(vdd)
set supply = "$&level"
let level = v(code0_drive)
set default0 = "$&level"
let level = v(code1_drive)
set default1 = "$&level"
let level = v(code2_drive)
set default2 = "$&level"
let level = v(code3_drive)
set default3 = "$&level"
destroy all

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  * CODE PINS
  let code_value = $code
  let level = $supply*(floor(code_value/1) - 2*floor(code_value/2))
  alter vcode0 dc = $&level
  let level = $supply*(floor(code_value/2) - 2*floor(code_value/4))
  alter vcode1 dc = $&level
  let level = $supply*(floor(code_value/4) - 2*floor(code_value/8))
  alter vcode2 dc = $&level
  let level = $supply*(floor(code_value/8) - 2*floor(code_value/16))
  alter vcode3 dc = $&level

  * OPERATING POINT AND LINEAR NETWORK FROM THE SOURCE
  * keepopinfo leaves the AC run's operating point in the plot before it, so the code needs no
  * operating point of its own. ngspice drops the end point of a two-point sweep, so three points
  * give 0.1, 7.25 and 14.4 GHz.
  ac lin 3 0.1g 14.4g
  wrdata ac_{$code}_tone.txt v(rfin) v(s) v(x) v(y) v(out) v(xcore.vb1) v(xcore.xpd_gate) v(xcore.vb2) i(vsense_r) i(vsense_s) i(vsense_x) i(vsense_y) i(vsense_o)
  setplot previous
  wrdata op_{$code}.txt v(rfin) v(s) v(x) v(y) v(out) v(vpd) v(ld_return) v(xcore.vb1) v(xcore.xpd_gate) v(xcore.vb2) i(vsense_r) i(vsense_s) i(vsense_x) i(vsense_y) i(vsense_o) i(vsense_dd)
  let level = v(vpd) - v(ld_return)
  set force = "$&level"
  destroy all

  * M1B ALONG ITS GATE AND DRAIN
  * The current into the core at x less the current out of it at s is M1b's alone.
  alter vforce dc = $force
  alter rforce = 1e-3
  dc vld -0.36 0.36 0.02
  wrdata m1b_{$code}.txt v(xcore.xpd_gate) v(x) i(vsense_x) i(vsense_s)
  alter rforce = 1e12
  alter vforce dc = 0
  destroy all

  * LINEAR NETWORK, one injection port at a time
  alter @vtone1[acmag] = 0
  foreach port s x y o
    alter @iport_{$port}[acmag] = 1
    ac lin 3 0.1g 14.4g
    wrdata ac_{$code}_{$port}.txt v(rfin) v(s) v(x) v(y) v(out) v(xcore.vb1) v(xcore.xpd_gate) v(xcore.vb2) i(vsense_r) i(vsense_s) i(vsense_x) i(vsense_y) i(vsense_o)
    alter @iport_{$port}[acmag] = 0
    destroy all
  end
  alter @vtone1[acmag] = 1
end

* DEFAULT CODE
alter vcode0 dc = $default0
alter vcode1 dc = $default1
alter vcode2 dc = $default2
alter vcode3 dc = $default3

* M1A OVER ITS SOURCE AND DRAIN
dc vls -0.16 0.16 0.015 vld -0.44 0.44 0.03
wrdata m1a.txt v(s) v(x) v(xcore.vb1) i(vsense_s)
destroy all

* M2 OVER ITS SOURCE AND DRAIN
dc vld -0.2 0.2 0.04 vlo -1 1 0.1
wrdata m2.txt v(y) v(out) v(xcore.vb2) i(vsense_y)
destroy all

* NETWORK OVER THE LEVEL OF EACH PORT
* The charges beyond the network's linear part come from the capacitance at each level.
* Every AC run repeats a full operating point, so each level excites only s, x, y and out. The
* input capacitor is linear, so rfin's column and the level at zero come from the default code's
* network, and one DC sweep a block gives the port voltages at every level.

* LEVEL OF S
dc vls -0.105 0.105 0.015
wrdata level_s_dc.txt v(rfin) v(s) v(x) v(y) v(out)
destroy all
alter @vtone1[acmag] = 0
foreach level -0.105 -0.09 -0.075 -0.06 -0.045 -0.03 -0.015 0.015 0.03 0.045 0.06 0.075 0.09 0.105
  alter vls dc = $level
  foreach port s x y o
    alter @iport_{$port}[acmag] = 1
    ac lin 1 7.25g 7.25g
    wrdata level_s_{$level}_{$port}.txt v(rfin) v(s) v(x) v(y) v(out) i(vsense_r) i(vsense_s) i(vsense_x) i(vsense_y) i(vsense_o)
    alter @iport_{$port}[acmag] = 0
    destroy all
  end
end
alter @vtone1[acmag] = 1
alter vls dc = 0

* LEVEL OF X AND Y
dc vld -0.4 0.4 0.025
wrdata level_d_dc.txt v(rfin) v(s) v(x) v(y) v(out)
destroy all
alter @vtone1[acmag] = 0
* Closer near the operating point, where y swings a tenth of a volt
foreach level -0.4 -0.2 -0.1 -0.05 -0.025 0.025 0.05 0.1 0.2 0.4
  alter vld dc = $level
  foreach port s x y o
    alter @iport_{$port}[acmag] = 1
    ac lin 1 7.25g 7.25g
    wrdata level_d_{$level}_{$port}.txt v(rfin) v(s) v(x) v(y) v(out) i(vsense_r) i(vsense_s) i(vsense_x) i(vsense_y) i(vsense_o)
    alter @iport_{$port}[acmag] = 0
    destroy all
  end
end
alter @vtone1[acmag] = 1
alter vld dc = 0

* LEVEL OF OUT
dc vlo -0.8 0.8 0.1
wrdata level_o_dc.txt v(rfin) v(s) v(x) v(y) v(out)
destroy all
alter @vtone1[acmag] = 0
foreach level -0.8 -0.6 -0.4 -0.2 -0.1 0.1 0.2 0.4 0.6 0.8
  alter vlo dc = $level
  foreach port s x y o
    alter @iport_{$port}[acmag] = 1
    ac lin 1 7.25g 7.25g
    wrdata level_o_{$level}_{$port}.txt v(rfin) v(s) v(x) v(y) v(out) i(vsense_r) i(vsense_s) i(vsense_x) i(vsense_y) i(vsense_o)
    alter @iport_{$port}[acmag] = 0
    destroy all
  end
end
alter @vtone1[acmag] = 1
alter vlo dc = 0

echo characterisation done
.endc
.end
