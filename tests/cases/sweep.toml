# parameter points of the primitive library, the same list as signoff/primitives.toml

# nfet_g5v0d10v5 alone: one finger, many fingers, the widest
[[cell]]
kind = "mos"
device = "Nfet5v"
w = 1000
l = 500
fingers = 1
dummies = 1
ring = "PTap"

[[cell]]
kind = "mos"
device = "Nfet5v"
w = 5000
l = 1000
fingers = 16
dummies = 2
ring = "PTap"

[[cell]]
kind = "mos"
device = "Nfet5v"
w = 40000
l = 1000
fingers = 2
multiplier = 2
dummies = 1
ring = "Double"

# pfet_g5v0d10v5 alone
[[cell]]
kind = "mos"
device = "Pfet5v"
w = 1000
l = 500
fingers = 1
dummies = 1
ring = "NTap"

[[cell]]
kind = "mos"
device = "Pfet5v"
w = 5000
l = 1000
fingers = 16
dummies = 2
ring = "NTap"

[[cell]]
kind = "mos"
device = "Pfet5v"
w = 40000
l = 1000
fingers = 2
multiplier = 2
dummies = 1
ring = "Double"

# guard rings of each kind, and the one that surrounds the first cc2d pair below
[[cell]]
kind = "ring"
ring = "PTap"
width = 5000
height = 5000

[[cell]]
kind = "ring"
ring = "NTap"
width = 5000
height = 5000

[[cell]]
kind = "ring"
ring = "Double"
width = 5000
height = 5000

[[cell]]
kind = "ring"
ring = "PTap"
width = 38600
height = 18380

# diff pairs in each pattern; the first cc2d point is the 150 um pair that the plan estimated
# for the input pair, not the amplifier's M1
[[cell]]
kind = "pair"
device = "Nfet5v"
w = 2000
l = 1000
fingers = 4
pattern = "Abba"
dummies = 1
ring = "PTap"

[[cell]]
kind = "pair"
device = "Nfet5v"
w = 2000
l = 1000
fingers = 8
pattern = "Interdigitated"
dummies = 1
ring = "PTap"

[[cell]]
kind = "pair"
device = "Nfet5v"
w = 6250
l = 1000
fingers = 24
pattern = "CommonCentroid2d"
dummies = 2
ring = "PTap"

[[cell]]
kind = "pair"
device = "Pfet5v"
w = 3000
l = 1000
fingers = 8
pattern = "Abba"
dummies = 1
ring = "NTap"

[[cell]]
kind = "pair"
device = "Pfet5v"
w = 3000
l = 500
fingers = 8
pattern = "Interdigitated"
dummies = 2
ring = "Double"

[[cell]]
kind = "pair"
device = "Pfet5v"
w = 4000
l = 1000
fingers = 8
pattern = "ABBA/BAAB"
dummies = 1
ring = "NTap"

[[cell]]
kind = "pair"
device = "Nfet5v"
w = 10000
l = 1000
fingers = 32
pattern = "CommonCentroid2d"
dummies = 2
ring = "Double"

# rows whose fingers need tap strips: two rows crossed by strips, a p-diffusion row (LU.3),
# a run of one finger between strips, and a double ring
[[cell]]
kind = "pair"
device = "Nfet5v"
w = 30000
l = 500
fingers = 40
multiplier = 1
pattern = "CommonCentroid2d"
dummies = 1
ring = "PTap"

[[cell]]
kind = "mos"
device = "Pfet5v"
w = 30000
l = 500
fingers = 40
multiplier = 1
dummies = 1
ring = "NTap"

[[cell]]
kind = "mos"
device = "Nfet5v"
w = 60000
l = 10000
fingers = 8
multiplier = 1
dummies = 1
ring = "PTap"

[[cell]]
kind = "pair"
device = "Pfet5v"
w = 40000
l = 1000
fingers = 48
multiplier = 1
pattern = "Abba"
dummies = 2
ring = "Double"

# the amplifier's M3 at 84 fingers a side in one row
[[cell]]
kind = "mos"
device = "Pfet5v"
w = 5645
l = 2000
fingers = 168
multiplier = 1
dummies = 2
ring = "NTap"

# cascoded mirrors: the tail at 30 to 1 with its cascodes at twice the fingers (bref, brefc, m0, m0c),
# M3 and its reference bp3 with cascodes of bp3c's finger in the same ratio, the M6 sinks and their
# replica br6 with cascodes of br5's finger, the smallest legal point, and the widest and longest
[[cell]]
kind = "mirror"
device = "Nfet5v"
w = 4525
l = 1000
fingers = [2, 60]
cascode_w = 4815
cascode_l = 1000
cascode_fingers = [4, 120]
pattern = "CommonCentroid"
dummies = 2
ring = "PTap"

[[cell]]
kind = "mirror"
device = "Pfet5v"
w = 5645
l = 2000
fingers = [4, 84, 84]
cascode_w = 5825
cascode_l = 500
cascode_fingers = [4, 84, 84]
pattern = "CommonCentroid"
dummies = 2
ring = "NTap"

[[cell]]
kind = "mirror"
device = "Nfet5v"
w = 2150
l = 2000
fingers = [2, 54, 54]
cascode_w = 5385
cascode_l = 500
cascode_fingers = [4, 108, 108]
pattern = "CommonCentroid"
dummies = 2
ring = "PTap"

[[cell]]
kind = "mirror"
device = "Nfet5v"
w = 420
l = 500
fingers = [2, 4]
cascode_w = 420
cascode_l = 500
cascode_fingers = [2, 4]
pattern = "CommonCentroid"
dummies = 1
ring = "PTap"

[[cell]]
kind = "mirror"
device = "Pfet5v"
w = 25300
l = 20200
fingers = [2, 4, 4, 4, 4]
cascode_w = 23460
cascode_l = 20200
cascode_fingers = [2, 4, 4, 4, 4]
pattern = "Grouped"
dummies = 1
ring = "Double"

# cascode stacks of both sides: M4 over M3, M5 over M6, the smallest legal point, three units a
# side (a dummy unit at the centre), and the widest and longest
[[cell]]
kind = "stack"
device = "Pfet5v"
w = 5645
l = 2000
fingers = 84
cascode_w = 6135
cascode_l = 500
cascode_fingers = 16
dummies = 2
ring = "NTap"

[[cell]]
kind = "stack"
device = "Nfet5v"
w = 2150
l = 2000
fingers = 54
cascode_w = 5800
cascode_l = 1000
cascode_fingers = 12
dummies = 2
ring = "PTap"

[[cell]]
kind = "stack"
device = "Nfet5v"
w = 420
l = 500
fingers = 4
cascode_w = 420
cascode_l = 500
cascode_fingers = 4
dummies = 1
ring = "PTap"

[[cell]]
kind = "stack"
device = "Nfet5v"
w = 1000
l = 500
fingers = 6
cascode_w = 1000
cascode_l = 500
cascode_fingers = 4
dummies = 1
ring = "Double"

[[cell]]
kind = "stack"
device = "Pfet5v"
w = 26680
l = 20200
fingers = 8
cascode_w = 25760
cascode_l = 20200
cascode_fingers = 8
dummies = 1
ring = "Double"
