# parameter points of a random draw inside the crate's limits (seed 20261225) that showed a
# fault of the crate, and the ring sizes that bound one; signoff/primitives.toml lists them after the sweep

# refused by the ring check with a gap of 370 nm that ran past the end of its side
[[cell]]
kind = "mos"
device = "Nfet5v"
w = 19735
l = 1885
fingers = 37
multiplier = 1
dummies = 3
ring = "Double"

# diffusion out of a tap's reach before the tap strips (LU.3, then LU.2 twice); the first
# also wrote a GDS of 119,858 B and a LEF of 50,039 B
[[cell]]
kind = "pair"
device = "Pfet5v"
w = 22875
l = 795
fingers = 40
multiplier = 3
pattern = "AABB/BBAA"
dummies = 2
ring = "Double"

[[cell]]
kind = "mos"
device = "Nfet5v"
w = 30000
l = 500
fingers = 40
multiplier = 1
dummies = 1
ring = "PTap"

[[cell]]
kind = "pair"
device = "Nfet5v"
w = 14000
l = 500
fingers = 40
multiplier = 1
pattern = "CommonCentroid2d"
dummies = 1
ring = "PTap"

# views over 50 KB before the fingers were placed by reference
[[cell]]
kind = "pair"
device = "Pfet5v"
w = 3240
l = 2280
fingers = 16
multiplier = 3
pattern = "Interdigitated"
dummies = 3
ring = "Double"

[[cell]]
kind = "pair"
device = "Pfet5v"
w = 2850
l = 3700
fingers = 28
multiplier = 3
pattern = "Abba"
dummies = 1
ring = "NTap"

[[cell]]
kind = "pair"
device = "Pfet5v"
w = 14220
l = 4415
fingers = 24
multiplier = 2
pattern = "BAAB"
dummies = 1
ring = "Double"

[[cell]]
kind = "pair"
device = "Nfet5v"
w = 620
l = 7470
fingers = 24
multiplier = 3
pattern = "ABBA"
dummies = 3
ring = "PTap"

# the narrowest n-tap ring whose well hole holds nwell.8, and a p-tap ring just past a square
[[cell]]
kind = "ring"
ring = "NTap"
width = 2660
height = 5000

[[cell]]
kind = "ring"
ring = "PTap"
width = 5000
height = 5055
