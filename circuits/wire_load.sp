.subckt wire_load s x y out vss

* ESTIMATES
* Wiring of a compact core, before extraction. The layout's extraction replaces them.
Cs s vss 15f
Cx x vss 20f
Cy y vss 15f
Cout out vss 10f
.ends wire_load
