* gain pin through the same drive as the code, high gain unless a bench sets gain_mode=0
.param gain_mode=1
Vgain gain_drive 0 {vdd*gain_mode}
Rgain gain_drive gain 1k
