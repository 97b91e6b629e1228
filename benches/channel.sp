channel: insertion and return loss of the 2 m cable model
.include channel/cable.sp

* Forward: 50 ohm a side, 1 V differential drive into the input
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac 0.5 180
rsourcep drivep inp 50
rsourcen driven inn 50
xcable inp inn outp outn cable
rloadp outp 0 50
rloadn outn 0 50

* Reversed: the same drive into the output, the input terminated
vbackp backp 0 dc 0 ac 0.5
vbackn backn 0 dc 0 ac 0.5 180
rbackp backp farp 50
rbackn backn farn 50
xreversed nearp nearn farp farn cable
rnearp nearp 0 50
rnearn nearn 0 50

* S21 is twice the differential load voltage for a 1 V source, and S11 twice the
* differential port voltage less one
.control
ac lin 1 8g 8g
let loss_db = -db(2 * (v(outp) - v(outn)))
print loss_db

* The fitted model has no ripple finer than 10 MHz
ac lin 1591 100meg 16g
let s11 = 2 * (v(inp) - v(inn)) - 1
let s22 = 2 * (v(farp) - v(farn)) - 1
let worst11 = vecmax(mag(s11))
let worst22 = vecmax(mag(s22))
let return_loss_db = -db(worst11)
if worst22 > worst11
  let return_loss_db = -db(worst22)
end
print return_loss_db
.endc

.end
