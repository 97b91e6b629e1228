* cml_demux4: 1:4 demultiplexer, a cml_demux at ck4 and two at ck2, with level K outputs
.subckt cml_demux4 dp dn ck4p ck4n ck2p ck2n q0p q0n q1p q1n q2p q2n q3p q3n vcc vss vbias

* first stage at 4 GHz
* Bit 2k is taken at a ck4 rising edge onto b and bit 2k+1 at the next falling edge onto a.
xfirst dp dn ck4p ck4n ap an bp bn vcc vss vbias cml_demux

* second stage at 2 GHz
* The ck2 edges must sit on ck4 rising edges, in the middle of the first stage's output bits.
* Each second stage puts its earlier bit on b, so b of the even-bit stream is bit 0 and b of the odd-bit stream is bit 1.
xeven bp bn ck2p ck2n r2p r2n r0p r0n vcc vss vbias cml_demux
xodd ap an ck2p ck2n r3p r3n r1p r1n vcc vss vbias cml_demux

* output followers
* The latches swing only 0.16 V a side, which a divider to the converters' gates would cut to
* 0.11 Vppd at ss. Shifted down a VBE, the lines take the converter's level K ratio and reach
* it with 1.5 times the swing, and the followers keep a VCE of one VBE.
xf0p vcc r0p q0p vss npn13G2 Nx=1
xf0n vcc r0n q0n vss npn13G2 Nx=1
xf1p vcc r1p q1p vss npn13G2 Nx=1
xf1n vcc r1n q1n vss npn13G2 Nx=1
xf2p vcc r2p q2p vss npn13G2 Nx=1
xf2n vcc r2n q2n vss npn13G2 Nx=1
xf3p vcc r3p q3p vss npn13G2 Nx=1
xf3n vcc r3n q3n vss npn13G2 Nx=1

* follower sinks
* 16 kohm to vss, about 0.1 mA at level K, has no lv drain to keep under 1.3 V. At 3.4 mS
* (npn13g2_gm_ft table) a follower charges the converter's input divider, about 40 fF, in about
* 12 ps, and the sink discharges it by the 0.16 V swing in about 60 ps.
xs0p q0p vss vss rppd w=0.5u l=31u b=0 m=1
xs0n q0n vss vss rppd w=0.5u l=31u b=0 m=1
xs1p q1p vss vss rppd w=0.5u l=31u b=0 m=1
xs1n q1n vss vss rppd w=0.5u l=31u b=0 m=1
xs2p q2p vss vss rppd w=0.5u l=31u b=0 m=1
xs2n q2n vss vss rppd w=0.5u l=31u b=0 m=1
xs3p q3p vss vss rppd w=0.5u l=31u b=0 m=1
xs3n q3n vss vss rppd w=0.5u l=31u b=0 m=1

* wire
cwap ap vss 2f
* wire
cwan an vss 2f
* wire
cwbp bp vss 2f
* wire
cwbn bn vss 2f
* wire
cwr0p r0p vss 2f
* wire
cwr0n r0n vss 2f
* wire
cwr1p r1p vss 2f
* wire
cwr1n r1n vss 2f
* wire
cwr2p r2p vss 2f
* wire
cwr2n r2n vss 2f
* wire
cwr3p r3p vss 2f
* wire
cwr3n r3n vss 2f
.ends cml_demux4
