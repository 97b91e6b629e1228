* resistive stand-in for the cable: 20 ohm in series, 200 ohm to the shield at the output
.subckt cable inp inn outp outn params: delay=0
rseriesp inp outp 20
rshuntp outp 0 200
rseriesn inn outn 20
rshuntn outn 0 200
.ends cable
