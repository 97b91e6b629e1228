* div2: CML toggle flip-flop, master and slave outputs at level K
.subckt div2 ckp ckn ip in qp qn vcc vss vbias

* master latch, transparent while ckp > ckn
* 400 ohm at the 0.45 mA that four units carry here is 0.18 V a side. With 0.35 V the hold
* pairs fell to 0.27 V VCE at ss while their emitters floated up in the transparent phase.
xrmp vcc mp vss rppd w=1u l=1.28u b=0 m=1
xrmn vcc mn vss rppd w=1u l=1.28u b=0 m=1
xqmdp mn sn mdata vss npn13G2 Nx=1
xqmdn mp sp mdata vss npn13G2 Nx=1
xqmhp mn mp mhold vss npn13G2 Nx=1
xqmhn mp mn mhold vss npn13G2 Nx=1
xqmcp mdata ckp mtail vss npn13G2 Nx=1
xqmcn mhold ckn mtail vss npn13G2 Nx=1
xmmt mtail vbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* slave latch, transparent while ckn > ckp
xrsp vcc sp vss rppd w=1u l=1.28u b=0 m=1
xrsn vcc sn vss rppd w=1u l=1.28u b=0 m=1
xqsdp sn mp sdata vss npn13G2 Nx=1
xqsdn sp mn sdata vss npn13G2 Nx=1
xqshp sn sp shold vss npn13G2 Nx=1
xqshn sp sn shold vss npn13G2 Nx=1
xqscp sdata ckn stail vss npn13G2 Nx=1
xqscn shold ckp stail vss npn13G2 Nx=1
xmst stail vbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output coupling
* We couple the latch outputs onto follower bases that rest at vcc through 20 kohm, so the
* outputs sit one VBE below vcc (level K) whatever the latch common mode. 200 fF against
* about 10 fF of base keeps 95% of the swing and puts the corner near 40 MHz.
xcip mp bip cap_cmim w=11.5u l=11.5u
xcin mn bin cap_cmim w=11.5u l=11.5u
xcqp sp bqp cap_cmim w=11.5u l=11.5u
xcqn sn bqn cap_cmim w=11.5u l=11.5u
xrbip vcc bip vss rppd w=0.5u l=38.6u b=0 m=1
xrbin vcc bin vss rppd w=0.5u l=38.6u b=0 m=1
xrbqp vcc bqp vss rppd w=0.5u l=38.6u b=0 m=1
xrbqn vcc bqn vss rppd w=0.5u l=38.6u b=0 m=1

* output followers
xqfip vcc bip ip vss npn13G2 Nx=1
xqfin vcc bin in vss npn13G2 Nx=1
xqfqp vcc bqp qp vss npn13G2 Nx=1
xqfqn vcc bqn qn vss npn13G2 Nx=1

* follower sinks
* 0.3 mA slews about 80 fF of clock pins and wire by 0.3 V in 80 ps, and 1.67 kohm keeps the lv drains under 1.3 V at ff
xrsip ip sip vss rppd w=0.5u l=2.98u b=0 m=1
xrsin in sin vss rppd w=0.5u l=2.98u b=0 m=1
xrsqp qp sqp vss rppd w=0.5u l=2.98u b=0 m=1
xrsqn qn sqn vss rppd w=0.5u l=2.98u b=0 m=1
xmsip sip vbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsin sin vbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsqp sqp vbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsqn sqn vbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire
cwmp mp vss 2f
* wire
cwmn mn vss 2f
* wire
cwsp sp vss 2f
* wire
cwsn sn vss 2f
* wire
cwmd mdata vss 2f
* wire
cwmh mhold vss 2f
* wire
cwmt mtail vss 2f
* wire
cwsd sdata vss 2f
* wire
cwsh shold vss 2f
* wire
cwst stail vss 2f
* wire
cwbip bip vss 2f
* wire
cwbin bin vss 2f
* wire
cwbqp bqp vss 2f
* wire
cwbqn bqn vss 2f
* wire
cwsip sip vss 2f
* wire
cwsin sin vss 2f
* wire
cwsqp sqp vss 2f
* wire
cwsqn sqn vss 2f
.ends div2
