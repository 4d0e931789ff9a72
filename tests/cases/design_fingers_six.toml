# fgamp with M1 and M2 at 6 fingers

[design]
cell = "fgamp"
kit = "sky130A"
ib_ua = 3.5                 # replica current, set by the IB source
ratio = 8                   # pair current over replica current
ipair_nominal_ua = 28.0     # ratio x ib_ua, the pair_current and startup_current nominal
dummies = 1                 # dummy fingers at each end of every quad row

# input pair and replicas, unit fingers of 2.5/0.35
[device.M1]
type = "nfet_01v8_lvt"
w = 2.5
l = 0.35
fingers = 6

[device.M2]
type = "nfet_01v8_lvt"
w = 2.5
l = 0.35
fingers = 6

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

# reset switches, standard Vt for lower leakage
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

# coupling capacitors, w_in / w_bc near 1.5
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
