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

# guard rings of each kind, and the one that surrounds the input pair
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

# diff pairs in each pattern; the first cc2d point is the amplifier's input pair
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
