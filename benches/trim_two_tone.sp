Noolin trim bench, two-tone at each listed code
* The run folder's two_tone_setup.sp supplies the corner, the core (the extraction or the
* model), its cells and the list of codes.
.include two_tone_setup.sp
.include trim_circuit.sp

.control
set wr_singlescale
set wr_vecnames

op
let level = v(vdd)
set supply = "$&level"
destroy all

* OPERATING POINTS AND INPUT NOISE
* A save list would leave .noise without its vectors, so these come before it.
foreach code $codes
  let code_value = $code
  let level = $supply*(floor(code_value/1) - 2*floor(code_value/2))
  alter vcode0 dc = $&level
  let level = $supply*(floor(code_value/2) - 2*floor(code_value/4))
  alter vcode1 dc = $&level
  let level = $supply*(floor(code_value/4) - 2*floor(code_value/8))
  alter vcode2 dc = $&level
  let level = $supply*(floor(code_value/8) - 2*floor(code_value/16))
  alter vcode3 dc = $&level

  op
  wrdata check_{$code}.txt v(s) v(x) v(out)
  destroy all

  noise v(out) vtone1 lin 1 7.25g 7.25g 1
  setplot noise1
  let density = inoise_spectrum
  let transfer = onoise_spectrum/inoise_spectrum
  echo "input_noise_{$code} = $&density"
  echo "transfer_{$code} = $&transfer"
  destroy all
end

* TWO TONES
save v(out)
foreach code $codes
  let code_value = $code
  let level = $supply*(floor(code_value/1) - 2*floor(code_value/2))
  alter vcode0 dc = $&level
  let level = $supply*(floor(code_value/2) - 2*floor(code_value/4))
  alter vcode1 dc = $&level
  let level = $supply*(floor(code_value/4) - 2*floor(code_value/8))
  alter vcode2 dc = $&level
  let level = $supply*(floor(code_value/8) - 2*floor(code_value/16))
  alter vcode3 dc = $&level

  tran 2p 12n 0 2p
  wrdata tone_{$code}.txt v(out)
  destroy all
end

echo two-tone done
.endc
.end
