* ----------------------------------------------------------------------------
* ea.spice    Two-stage error amplifier with adaptive bias
* ----------------------------------------------------------------------------
* VINP is the soft-started reference, VFB the divided output. ISENSE is the
* pass device's 1:1000 copy, which raises both stage currents with load.

.subckt wealdo_ea VBAT VSS VINP VFB IB_EA IB_EA2 ISENSE GATE

* adaptive bias
xmad  ISENSE ISENSE VSS  VSS sg13_hv_nmos w=10u l=1u ng=1     ; sense diode, 66 nA to 10 uA
xma1  IB_EA  ISENSE VSS  VSS sg13_hv_nmos w=1.2u l=1u ng=1    ; 0.12 x sense into the tail reference, 22 dB at 100 kHz at fast
xma2  IB_EA2 ISENSE VSS  VSS sg13_hv_nmos w=2.4u l=1u ng=1    ; 0.24 x sense into the load reference

* stage 1 tail
xm5d  IB_EA  IB_EA  VBAT VBAT sg13_hv_pmos w=4u l=2u ng=1     ; 0.5 uA reference plus adaptive part
xm5   tail   IB_EA  VBAT VBAT sg13_hv_pmos w=4u l=2u ng=1     ; 1:1, tail 0.5 to 1.7 uA

* stage 1 pair and mirror
xm1   mir    VINP   tail VBAT sg13_hv_pmos w=16u l=4u ng=2    ; weak inversion, 64 um2 for offset
xm2   n1     VFB    tail VBAT sg13_hv_pmos w=16u l=4u ng=2    ; matched to xm1
xm3   mir    mir    VSS  VSS  sg13_hv_nmos w=4u l=4u ng=1     ; 16 um2, the largest offset term
xm4   n1     mir    VSS  VSS  sg13_hv_nmos w=4u l=4u ng=1     ; matched to xm3

* gain-shaping doublet
* Cd returns to a replica of the n1 level, not to VSS, so that it holds no
* charge in regulation and never has to be slewed to 0.6 V by stage 1.
xrd1  n1     rd1    VSS  rppd w=0.5u l=72u                    ; Rd 300 kohm in 8 units, zero near 11 kHz
xrd2  rd1    rd2    VSS  rppd w=0.5u l=72u                    ; unit, as xrd1
xrd3  rd2    rd3    VSS  rppd w=0.5u l=72u                    ; unit, as xrd1
xrd4  rd3    rd4    VSS  rppd w=0.5u l=72u                    ; unit, as xrd1
xrd5  rd4    rd5    VSS  rppd w=0.5u l=72u                    ; unit, as xrd1
xrd6  rd5    rd6    VSS  rppd w=0.5u l=72u                    ; unit, as xrd1
xrd7  rd6    rd7    VSS  rppd w=0.5u l=72u                    ; unit, as xrd1
xrd8  rd7    nd     VSS  rppd w=0.5u l=72u                    ; unit, as xrd1
xcd1  nd     nrep   cap_cmim w=91u l=91u                      ; Cd 50 pF in 4 units, the area limit
xcd2  nd     nrep   cap_cmim w=91u l=91u                      ; unit, as xcd1
xcd3  nd     nrep   cap_cmim w=91u l=91u                      ; unit, as xcd1
xcd4  nd     nrep   cap_cmim w=91u l=91u                      ; unit, as xcd1

* doublet return, a replica of the stage 2 gate level
xm7r  nrep   IB_EA2 VBAT VBAT sg13_hv_pmos w=4u l=2u ng=1     ; same current as xm7
xm6r  nrep   nrep   VSS  VSS  sg13_hv_nmos w=4u l=1u ng=4     ; same density as xm6

* stage 2
xm6   GATE   n1     VSS  VSS  sg13_hv_nmos w=4u l=1u ng=4     ; small Cgs on n1, its offset divides by stage 1 gain
xm7d  IB_EA2 IB_EA2 VBAT VBAT sg13_hv_pmos w=4u l=2u ng=1     ; 1 uA reference plus adaptive part
xm7   GATE   IB_EA2 VBAT VBAT sg13_hv_pmos w=4u l=2u ng=1     ; 1:1, load 1 to 3.4 uA

* wire loads
xcw1  n1     VSS    cparasitic c=5f
xcw2  GATE   VSS    cparasitic c=20f

.ends wealdo_ea
