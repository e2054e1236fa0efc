# ======================================================================
# sizing_hvt.toml   valid sizes with hvt cut-off switches
# ======================================================================

# Every group differs from the seed so that a swapped size shows up.

[pulldown]
model = "nfet_01v8"
w     = 1.26
l     = 0.2

[pullup]
model = "pfet_01v8"
w     = 0.42
l     = 0.15

[cutoff]
model = "pfet_01v8_hvt"
w     = 0.55
l     = 0.35

[access]
model = "nfet_01v8"
w     = 0.645
l     = 0.17

[read1]
model = "nfet_01v8"
w     = 2
l     = 0.15

[read2]
model = "nfet_01v8"
w     = 0.795
l     = 0.16

[foot_down]
model = "nfet_01v8"
w     = 1.25
l     = 0.2

[foot_up]
model = "pfet_01v8"
w     = 3.5
l     = 0.165
