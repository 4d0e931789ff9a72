# fgamp with unit fingers of l = 0.345 um, under the nfet_01v8_lvt least length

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
l = 0.345
fingers = 8

[device.M2]
type = "nfet_01v8_lvt"
w = 2.5
l = 0.345
fingers = 8

[device.M1r]
type = "nfet_01v8_lvt"
w = 2.5
l = 0.345
fingers = 1

[device.M2r]
type = "nfet_01v8_lvt"
w = 2.5
l = 0.345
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
