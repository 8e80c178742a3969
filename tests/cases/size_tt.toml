# ----------------------------------------------------------------------------
# size_tt.toml
# Small sizing specification at tt for the sizer tests
# ----------------------------------------------------------------------------

cell   = "fia_comparator"
sizing = "design/fia_comparator.toml"
limits = "signoff/comparator.limits.toml"
grid   = 0.005

# The kit's transistor generator centres the gate, so a length on an odd
# 5 nm step is drawn 5 nm longer and fails LVS.
length_grid = 0.01

# CI builds the tt tables only, so every figure is taken at tt.

[objective]
row     = "noise"
corners = ["tt"]

[[constraint]]
row          = "delay"
corners      = ["tt"]
margin       = 0.3
model_margin = 2.0

[[constraint]]
row          = "energy"
corners      = ["tt"]
margin       = 0.1
model_margin = 0.25

[[constraint]]
row          = "area"
margin       = 10
model_margin = 0

[[constraint]]
row          = "sense"
corners      = ["tt"]

[[constraint]]
row          = "offset_sigma"
corners      = ["tt"]
margin       = 1.3
model_margin = 1.3

[floor.gain_int]
min    = 4.5
points = [["tt", 0.3]]

[variable.fia_p_w]
devices = ["MP1A", "MP1B", "MP2A", "MP2B"]
field   = "w"
range   = [5.0, 16.0]

[variable.cres]
capacitors = ["CRES"]
field      = "side"
range      = [7.0, 12.0]

[variable.cx]
capacitors = ["CXP", "CXN"]
field      = "side"
range      = [2.0, 3.5]

[variable.latch_in_w]
devices = ["MI1", "MI2"]
field   = "w"
range   = [4.0, 12.0]

[start]
evaluations = 10
step        = 0.15

[front]
population  = 6
generations = 2

[check]
corners = ["tt"]

[study]
tran_corners  = ["tt"]
noise_corners = ["tt"]
