# ======================================================================
# wm_weak_mxu.toml   write probe with a weak MXU, seed read stack
# ======================================================================

[pulldown]
model = "nfet_01v8"
w     = 0.6
l     = 0.15

[pullup]
model = "pfet_01v8"
w     = 1.05
l     = 0.17

[cutoff]
model = "pfet_01v8"
w     = 8.0
l     = 0.15

[access]
model = "nfet_01v8"
w     = 2.0
l     = 0.15

[read1]
model = "nfet_01v8"
w     = 0.42
l     = 0.15

[read2]
model = "nfet_01v8"
w     = 0.42
l     = 0.15

[foot_down]
model = "nfet_01v8"
w     = 5.0
l     = 0.15

[foot_up]
model = "pfet_01v8"
w     = 0.6
l     = 0.15
