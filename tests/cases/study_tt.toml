# ----------------------------------------------------------------------------
# study_tt.toml
# Small sizing specification at tt for the study tests
# ----------------------------------------------------------------------------

cell   = "fia_comparator"
sizing = "design/fia_comparator.toml"
limits = "signoff/comparator.limits.toml"
grid   = 0.005
length_grid = 0.01

# CI builds the tt tables only, so every figure is taken at tt. The ranges
# are narrow, so that most trials fit the 600 um2 of the area row and the
# choice is made among several feasible trials.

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
margin       = 0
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
range   = [7.0, 11.0]

[variable.cres]
capacitors = ["CRES"]
field      = "side"
range      = [8.0, 10.0]

[variable.latch_in_w]
devices = ["MI1", "MI2"]
field   = "w"
range   = [6.0, 9.0]

[start]
evaluations = 5
step        = 0.15

[front]
population  = 4
generations = 1

[study]
tran_corners  = ["tt"]
noise_corners = ["tt"]
