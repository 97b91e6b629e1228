* bias: unit tail gate from a VBE plus delta-VBE reference across rppd
.subckt bias vbias vcc vdd vss

* delta-VBE core, 1:8 emitters, I = VT ln 8 / R2, about 35 uA
* hv pMOS 40 um a branch: VSG near 0.85 V at tt and 0.95 V at ss_cold, leaving the npn stacks their VCE
xm6 pg1 pg1 vcc vcc sg13_hv_pmos w=10u l=1u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm7 y3 pg1 vcc vcc sg13_hv_pmos w=10u l=1u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* The diode-connected npn in each branch keeps the 8x device under 1.6 V VCE at ff
* and puts both pMOS drains near one VSG, so the 1:1 mirror holds.
xqd1 pg1 pg1 x4 vss npn13G2 Nx=1
xqd2 y3 y3 nb vss npn13G2 Nx=1
xq3 nb nb vss vss npn13G2 Nx=1
xq4 x4 nb e4 vss npn13G2 Nx=8
xr2 e4 vss vss rppd w=1u l=5.7u b=0 m=1
* R1 and R2 lengths set 100 uA in the diode at tt with I x R flat within 1.4% from -40 to 105 C

* VBE across R1, fed from the core current
xm9 c5 pg1 vcc vcc sg13_hv_pmos w=10u l=1u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xq5 c5 b5 vss vss npn13G2 Nx=1
* lv follower, 6 uA/um: an npn here would stack two VBE and put Q5 at 1.7 V VCE at ss_cold
xm5 pg2 c5 b5 vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xr1 b5 vss vss rppd w=1u l=47.1u b=0 m=1
* follower loop compensation, 150 fF
xcc c5 vss cap_cmim w=10u l=10u
* 80 um for the 62 uA of VBE/R1, same density as the core
xm8 pg2 pg2 vcc vcc sg13_hv_pmos w=10u l=1u ng=1 m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* output: PTAT and VBE/R1 currents summed into the unit diode
xm10 vbias pg1 vcc vcc sg13_hv_pmos w=10u l=1u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm11 vbias pg2 vcc vcc sg13_hv_pmos w=10u l=1u ng=1 m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmd vbias vbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* start-up
* rhigh of 180 sq draws about 10 uA once started
* Until vbias rises, rhigh holds st at vcc and the hv device pulls the core mirror gate
* down. The sense device then clamps st to a few tens of mV.
xrst vcc st vss rhigh w=0.5u l=90u b=0 m=1
xmsc st vdd sx vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmss sx vbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms pg1 st vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire
cw1 pg1 vss 2f
* wire
cw2 y3 vss 2f
* wire
cw3 nb vss 2f
* wire
cw4 x4 vss 2f
* wire
cw5 e4 vss 2f
* wire
cw6 c5 vss 2f
* wire
cw7 b5 vss 2f
* wire
cw8 pg2 vss 2f
* wire
cw9 st vss 2f
* wire
cw10 sx vss 2f
.ends
