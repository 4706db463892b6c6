* ----------------------------------------------------------------------------
* comparator.spice    Continuous-time window comparator
* ----------------------------------------------------------------------------

.subckt wealdo_comparator VBAT VSS VOUT INP INN IB EN EN_N OUT

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

xtail  TAIL  IB    VBAT  VBAT  sg13_hv_pmos w=2u  l=4u           $ 1 uA, mirrors the bias diode
xinp   STAGE1 INP  TAIL  TAIL  sg13_hv_pmos w=16u l=2u ng=2      $ 32 um2 for offset, weak inversion
xinn   MIRROR INN  TAIL  TAIL  sg13_hv_pmos w=16u l=2u ng=2      $ matched to xinp
xload  STAGE1 MIRROR VSS VSS   sg13_hv_nmos w=4u  l=8u           $ long for matching, low gm against the pair
xdiode MIRROR MIRROR VSS VSS   sg13_hv_nmos w=4u  l=8u           $ matched to xload

* ----------------------------------------------------------------------------
* Gain stage, load from VOUT
* ----------------------------------------------------------------------------

xgain  SWING STAGE1 VSS  VSS   sg13_hv_nmos w=2u  l=2u           $ mirror current density at 1 uA, small for speed

* The load current is mirrored over to VOUT so that SWING never rises above
* the core rail, which the output inverters and the sequencer run from.
xsrc   NBIAS IB    VBAT  VBAT  sg13_hv_pmos w=2u  l=4u           $ 1 uA
xnd    NBIAS NBIAS VSS   VSS   sg13_hv_nmos w=4u  l=4u           $ 16 um2 mirror diode, 1 uA
xns    PCORE NBIAS VSS   VSS   sg13_hv_nmos w=4u  l=4u           $ matched to xnd
xpd    PCORE PCORE VOUT  VOUT  sg13_hv_pmos w=10u l=1u           $ wide, keeps 1 uA down to VOUT = 1.0 V at slow
xps    SWING PCORE VOUT  VOUT  sg13_hv_pmos w=10u l=1u           $ matched to xpd

* ----------------------------------------------------------------------------
* Output, core domain
* ----------------------------------------------------------------------------

xi1p   SWING_N SWING VOUT VOUT sg13_lv_pmos w=1u    l=0.13u      $ minimum lv inverter, twice the nmos for a mid-rail trip
xi1n   SWING_N SWING VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u      $ minimum lv nmos
xi2p   OUT   SWING_N VOUT VOUT sg13_lv_pmos w=2u    l=0.13u      $ drives the synchroniser input and wire
xi2n   OUT   SWING_N VSS  VSS  sg13_lv_nmos w=1u    l=0.13u      $ half of xi2p for a mid-rail trip

* ----------------------------------------------------------------------------
* Off state
* ----------------------------------------------------------------------------

xoff1  STAGE1 EN   VOUT  VOUT  sg13_hv_pmos w=1u  l=0.45u        $ keeps SWING low while the input stage settles after enable
xoff2  SWING  EN_N VSS   VSS   sg13_hv_nmos w=1u  l=0.45u        $ OUT low while disabled
xoff3  PCORE  EN   VOUT  VOUT  sg13_hv_pmos w=1u  l=0.45u        $ gate sits above VOUT when enabled

.ends wealdo_comparator
