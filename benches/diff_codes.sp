* EACH MODE'S CODE AT TT
* Picked from transistor two-tones at codes 1 to 10 in both modes, since the single-ended model
* cannot represent the cross-coupled gate. The two-tone bench confirms each pick's neighbours.
.param code_high=6
.param code_low=3
