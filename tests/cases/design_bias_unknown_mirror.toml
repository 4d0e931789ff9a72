# fgamp with a mirror kind that the equations do not know

[design]
cell = "fgamp"
kit = "sky130A"
ib_ua = 3.5
ratio = 8
ipair_nominal_ua = 28.0
dummies = 1


[device.M1]
type = "nfet_01v8_lvt"
w = 2.5
l = 0.35
fingers = 8

[device.M2]
type = "nfet_01v8_lvt"
w = 2.5
l = 0.35
fingers = 8

[device.M1r]
type = "nfet_01v8_lvt"
w = 2.5
l = 0.35
fingers = 1

[device.M2r]
type = "nfet_01v8_lvt"
w = 2.5
l = 0.35
fingers = 1


[device.S1]
type = "nfet_01v8"
w = 0.42
l = 0.5
fingers = 1

[device.S2]
type = "nfet_01v8"
w = 0.42
l = 0.5
fingers = 1


[device.Cin1]
type = "cap_mim_m3_1"
w = 14.0
l = 14.0

[device.Cin2]
type = "cap_mim_m3_1"
w = 14.0
l = 14.0

[device.Cbc1]
type = "cap_mim_m3_1"
w = 11.4
l = 11.4

[device.Cbc2]
type = "cap_mim_m3_1"
w = 11.4
l = 11.4



[device.M3]
type = "pfet_01v8_lvt"
w = 4.0
l = 0.5
fingers = 1

[device.M4]
type = "pfet_01v8_lvt"
w = 4.0
l = 0.5
fingers = 1

[device.M3d]
type = "pfet_01v8_lvt"
w = 0.8
l = 0.7
fingers = 1

[device.M4d]
type = "pfet_01v8_lvt"
w = 0.8
l = 0.7
fingers = 1

[device.RCM1]
type = "res_xhigh_po_0p35"
w = 0.35
l = 120.0

[device.RCM2]
type = "res_xhigh_po_0p35"
w = 0.35
l = 120.0


[device.RX]
type = "res_xhigh_po_0p35"
w = 0.35
l = 13.5


[ea]
a0_db = 60.0
gbw_mhz = 1.6
out_low_v = 0.1
out_high_v = 1.25
input_density_ratio = 20.0

[bias]
ibias_ua = 2.0
mirror = "wilson"
vref_ua = 1.75
