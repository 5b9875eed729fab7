.subckt bias_gen vdd vss en powerdown vb1 vb2 idac

* BETA MULTIPLIER
* MN1 and MN2 form one common-centroid group (unit 4.5 um, K = 4). gm of MN1 is 1.3/R at tt.
XMN1 ngate ngate vss vss sg13_lv_nmos w=18u l=1u ng=4     ; gm/ID 18, 17 uA, Vds-Vdsat 0.15 V at ss_hot
XMN2 pgate ngate tail vss sg13_lv_nmos w=72u l=1u ng=16   ; gm/ID 26, 17 uA, Vds-Vdsat 0.41 V at ss_hot
XR tail vss vss rppd w=2u l=32u                           ; 4.2 kOhm, 70 mV at tt
XMP1 pgate pgate vdd vdd sg13_lv_pmos w=32u l=1u ng=8     ; gm/ID 15, 17 uA, Vsg 0.44 V
XMP2 ngate pgate vdd vdd sg13_lv_pmos w=32u l=1u ng=8     ; gm/ID 15, Vsd-Vdsat 0.6 V at ss_hot

* START-UP
* sense sits high while ngate is low and turns MST on, which draws current from
* pgate into ngate. Once the loop runs, MNS pulls sense to ground and MST sits at
* Vgs near -0.3 V. MPS is the only static load (0.5 uA).
XMPS sense powerdown vdd vdd sg13_lv_pmos w=0.3u l=20u    ; weak pull-up, 0.5 uA, off in power-down
XMNS sense ngate vss vss sg13_lv_nmos w=2u l=1u           ; holds sense below 40 mV
XMST pgate sense ngate vss sg13_lv_nmos w=1u l=0.5u       ; start-up device

* VB1 REPLICA
* MR1 is two 4 um fingers of M1a at Vds = Vgs. DIBL at 0.13 um makes M1a (drain at
* VDD) carry 1.6 times MR1's density, so MR1 runs at 6.4 uA/um for 10 uA/um in M1a.
XMP3 vb1 pgate vdd vdd sg13_lv_pmos w=96u l=1u ng=24      ; 51 uA, Vsd-Vdsat 0.40 V at ss_hot
XMR1 vb1 vb1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2       ; gm/ID 15, 0.49 V at tt

* VB2 REPLICA
* MR2 is one 4 um finger of M2 at Vsd = Vsg. It runs at 49 uA/um, so that M2 (96 um,
* drain near 0 V) carries 6.1 mA.
XMN3 vb2 ngate vss vss sg13_lv_nmos w=225u l=1u ng=50     ; gm/ID 18, 233 uA, Vds 0.23 V at ss_hot
XMR2 vb2 vb2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1       ; gm/ID 6, Vsg 0.71 V at tt

* IDAC
* MP4 has its own gate line, because at pgate's density its Vdsat is 0.16 V at ss_hot.
* At 0.14 A/m it holds the string's top (0.84 V at ss_hot) 105 mV above Vdsat at 1.08 V.
* MN4's drain sits near 0.8 V against MN1's 0.29 V, so DIBL lifts idac 35% above the
* reference and makes it follow VDD by about 10% per 0.12 V at tt.
XMN4 idac_gate ngate vss vss sg13_lv_nmos w=18u l=1u ng=4  ; copy of MN1, 23 uA at tt
XMP5 idac_gate idac_gate vdd vdd sg13_lv_pmos w=160u l=1u ng=40  ; diode at 0.14 A/m, Vsg 0.37 V at tt
XMP4 idac idac_gate vdd vdd sg13_lv_pmos w=160u l=1u ng=40 ; 23 uA at tt, Vdsat 0.14 V at ss_hot

* POWER-DOWN
* With en low the loop's gate lines are clamped to their off rails and every output line to the
* level that turns its device off. MPS is off and sense is clamped low, so that MST cannot
* conduct between the clamped pgate and ngate. Each clamp carries only leakage, so minimum
* devices serve. While en is high each sits on a line that a diode, a mirror or a decoupling
* capacitor holds, where its own leakage is small against the line's current.
XMinverter_n powerdown en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; the one inverter, drives four clamps and MPS
XMinverter_p powerdown en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMclamp_pgate pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; against MP1's diode, 17 uA
XMclamp_ngate ngate powerdown vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; against MN1's diode
XMclamp_sense sense powerdown vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds MST off
XMclamp_vb1 vb1 powerdown vss vss sg13_lv_nmos w=1u l=0.13u ng=1     ; M1a off, beside MP3
XMclamp_vb2 vb2 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1            ; M2 off, beside MN3
XMclamp_idac idac_gate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; MP4 and the string off
.ends bias_gen
