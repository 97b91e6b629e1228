* dac_unit: steer_dac unit current against the bias over corners, and its gm/ID and mismatch

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
xbias vbias vcc vdd 0 bias

* summer load type, read at 100 uA
iload 0 load 100u
xload load 0 0 rppd w=1u l=1.577u b=0 m=1

* threshold DAC at code 32 into vcc - 0.3 V
vsummer summer 0 {vcc-0.3}
vp summer ip 0
vn summer in 0
xdac vdd 0 0 0 0 0 ip in vdd 0 vbias steer_dac iunit=6.25u

.control
set num_threads=1
op
let r = v(load) / 100u
let diode = @n.xbias.xmd.nsg13_lv_nmos[ids]
let reference = @n.xdac.xref.nsg13_lv_nmos[ids]
let unit = @n.xdac.xsink0.nsg13_lv_nmos[ids]
let unit_diode = @n.xdac.xunitdiode.nsg13_lv_nmos[ids] / 4
let bias_ir = 1e3 * diode * r
let unit_ir = 1e3 * unit * r
let reference_ratio = reference / diode
let mirror_ratio = unit / unit_diode
let gm_id = @n.xdac.xsink0.nsg13_lv_nmos[gm] / unit
* kit mismatch of one unit: 3.9 mV um and 0.5% um over the root of the area, 4 nm of width
let area = 4 * 6
let sigma = sqrt((gm_id * 3.9e-3) ^ 2 / area + 0.005 ^ 2 / area + (4e-9 / 4e-6) ^ 2)
* A segment carry moves 15 units, in LSB of one unit. The width term is one draw a device,
* so it adds whole over the 8, 4, 2 and 1 unit devices.
let carry = sqrt(15 * ((gm_id * 3.9e-3) ^ 2 / area + 0.005 ^ 2 / area) + (8 ^ 2 + 4 ^ 2 + 2 ^ 2 + 1) * (4e-9 / 4e-6) ^ 2)
let unit_uA = 1e6 * unit
echo "row $&bias_ir $&unit_ir $&unit_uA $&reference_ratio $&mirror_ratio $&gm_id $&v(xdac.foot0) $&v(xdac.unitfoot) $&v(xdac.refgate) $&v(vbias) $&sigma $&carry"
.endc

.end
