* resistive stand-in for the cable: 20 ohm in series, 200 ohm to the shield at the input
.subckt cable inp inn outp outn params: delay=0
rshuntp inp 0 200
rseriesp inp outp 20
rshuntn inn 0 200
rseriesn inn outn 20
.ends cable
