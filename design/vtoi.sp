* ============================================================================
* vtoi.sp  degenerated tune V-to-I with folded complement
* ============================================================================
.subckt vtoi vt_p vt_n inj_p inj_n cmp vcc nb nc gnd

* ---------------------------------------------------------------- injecting side
* Two matched halves share the base, one collector per emitter node. Each
* half has its own emitter resistor: with one shared emitter, 8 mV of VBE
* mismatch split the halves 1.37:1 and left 75 mV of offset at the section
* output in one fixed-seed mismatch sample.
xqi1 inj_p vt_p eia gnd npn13G2 Nx=2
xqi2 inj_n vt_p eib gnd npn13G2 Nx=2

* ---------------------------------------------------------------- folded side
xqf fold vt_n ef gnd npn13G2 Nx=4

* ---------------------------------------------------------------- degeneration
* 175 ohm a side (the injecting halves 350 ohm each): +/-0.3 V full scale
* leaves about 0.6 % on the far side at tt, so neither side turns off.
xre1a eia tail gnd rppd w=1u l=1.1u
xre1b eib tail gnd rppd w=1u l=1.1u
xre2 ef tail gnd rppd w=2u l=1.1u

* ---------------------------------------------------------------- tail
* 36 units, 0.9 mA
xnt1 tm nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=36
xnt2 tail nc tm gnd sg13_hv_nmos w=5u l=0.5u m=36

* ---------------------------------------------------------------- fold
* The Q2 common emitter sits one VBE below the emitter nodes, where no HBT
* collector can reach, so the complement is folded through PMOS and NMOS
* mirrors. Scaled 1:8 inside the fold to keep its own current at most
* 0.12 mA (0.06 mA at mid-range).
xpd fold fold vcc vcc sg13_hv_pmos w=20u l=0.5u m=8
xpm fm fold vcc vcc sg13_hv_pmos w=20u l=0.5u m=1
xnd fm fm gnd gnd sg13_hv_nmos w=10u l=0.5u m=1
xno cmp fm gnd gnd sg13_hv_nmos w=10u l=0.5u m=8

* ---------------------------------------------------------------- wire estimate
cw_fold fold gnd 5f
cw_fm fm gnd 3f
.ends vtoi
