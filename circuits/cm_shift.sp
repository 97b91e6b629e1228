* cm_shift: level shift from the pads to the CTLE bases, with its common-mode loop
.subckt cm_shift padp padn basep basen vcc vdd vss vbias

* vdd is not used here. Every node of the block sits in the vcc domain.

* series resistors
xrser_p padp basep vss rppd w=2u l=11.3u b=0 m=1
* 1.5 kohm, frontend_devices r_series, 2 um wide for matching
xrser_n padn basen vss rppd w=2u l=11.3u b=0 m=1
* 1.5 kohm, frontend_devices r_series, 2 um wide for matching

* bypass
xcbyp_p padp basep cap_cmim w=41.6u l=41.6u
* 2.6 pF, 52 x the 50 fF assumed for the CTLE input with wire, tau 3.9 ns
xcbyp_n padn basen cap_cmim w=41.6u l=41.6u
* 2.6 pF, 52 x the 50 fF assumed for the CTLE input with wire, tau 3.9 ns

* base common-mode sense
xrsen_p basep sense vss rhigh w=0.5u l=61.6u b=0 m=1
* 200 kohm, small load beside the 1.5 kohm feed
xrsen_n basen sense vss rhigh w=0.5u l=61.6u b=0 m=1
* 200 kohm, small load beside the 1.5 kohm feed
csense sense vss 2f
* wire

* reference, 0.68 vcc
xrref_top vcc ref vss rhigh w=0.5u l=45.3u b=0 m=1
* ratio 0.6801, frontend_devices reference_ratio
xrref_bot ref vss vss rhigh w=0.5u l=96.4u b=0 m=1
* 100 kohm Thevenin, like the sense tap, at 5 uA
cref ref vss 2f
* wire

* error amplifier tail
xmtail tail vbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* one unit, 100 uA; drain at 0.39 V tt
ctail tail vss 2f
* wire

* Each input device is one of eight equal units whose other seven drains go to vcc. Only an
* eighth of the signal current reaches the output, so the dominant pole needs about 1 pF
* rather than 8 pF for a 2 MHz loop.
xmin_s mirror sense tail vss sg13_hv_nmos w=2u l=6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 6.25 uA; long for output resistance, frontend_devices unit_vgs
xmdump_s vcc sense tail vss sg13_hv_nmos w=2u l=6u ng=1 m=7 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* seven units, drains to vcc
xmin_r gate ref tail vss sg13_hv_nmos w=2u l=6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 6.25 uA; long for output resistance, frontend_devices unit_vgs
xmdump_r vcc ref tail vss sg13_hv_nmos w=2u l=6u ng=1 m=7 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* seven units, drains to vcc

* mirror load
xmload_s mirror mirror vcc vcc sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1.33 V at 6.25 uA puts the mirror mid-range of the gate swing
xmload_r gate mirror vcc vcc sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* matches xmload_s
cmirror mirror vss 2f
* wire

* dominant pole
xccomp gate vcc cap_cmim w=27.7u l=27.7u
* 1.15 pF, loop unity gain 1.8 to 2.9 MHz
cgate gate vss 2f
* wire

* injection into each base
xrdeg_p vcc srcp vss rppd w=2u l=2.9u b=0 m=1
* 410 ohm flattens gm over 100 to 600 uA and sets the match
xrdeg_n vcc srcn vss rppd w=2u l=2.9u b=0 m=1
* 410 ohm flattens gm over 100 to 600 uA and sets the match
xminj_p basep gate srcp vcc sg13_hv_pmos w=48u l=0.5u ng=12 as=9.96p ad=9.96p ps=58.95u pd=58.95u
* 48 um gives the 458 uA a side that bcs series resistors need at ss and 105 C with the
* error amplifier still saturated
xminj_n basen gate srcn vcc sg13_hv_pmos w=48u l=0.5u ng=12 as=9.96p ad=9.96p ps=58.95u pd=58.95u
* matches xminj_p
csrc_p srcp vss 2f
* wire
csrc_n srcn vss 2f
* wire

.ends cm_shift
