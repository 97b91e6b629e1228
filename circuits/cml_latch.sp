* cml_latch: npn13G2 CML latch, transparent while ckp > ckn
.subckt cml_latch dp dn ckp ckn qp qn vcc vss vbias

* loads
* 300 ohm at the 0.53 mA that the tail carries is 0.16 V a side, about 4 ps a stage
* (cml_delay table). At twice that swing the data and hold pairs fell to 0.23 V VCE at ss.
* When the clock steers the tail away, the pair's emitter floats up, and the side with its
* base at vcc still conducts while its collector sits at the low output.
xrp vcc qp vss rppd w=1u l=0.895u b=0 m=1
xrn vcc qn vss rppd w=1u l=0.895u b=0 m=1

* data pair
* Nx=1 at 0.5 mA is 295 GHz fT at tt (npn13g2 table), plenty for 8 Gb/s with the least base load
xqdp qn dp data vss npn13G2 Nx=1
xqdn qp dn data vss npn13G2 Nx=1

* hold pair
xqhp qn qp hold vss npn13G2 Nx=1
xqhn qp qn hold vss npn13G2 Nx=1

* clock pair
* The data side's 150 ohm drops about 40 mV at the crossing, so the latch opens about 12 ps after
* the clock crossing and closes as much before it. In a 2 GHz master-slave pair, where the
* 2 GHz clock crosses at about 3 mV/ps at ss, the master otherwise turned over at the crossing
* while its slave was still half transparent, and the slave followed it.
xqcp data ckp skew vss npn13G2 Nx=1
xrskew skew tail vss rppd w=2u l=0.9u b=0 m=1
xqcn hold ckn tail vss npn13G2 Nx=1

* tail
* five units give 0.5 mA, and about 0.53 mA at ss and tt in the demux bench, because a level K
* clock leaves the tail node near 1 V
xmt tail vbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire
cwd data vss 2f
* wire
cwh hold vss 2f
* wire
cwt tail vss 2f
* wire
cws skew vss 2f
.ends cml_latch
