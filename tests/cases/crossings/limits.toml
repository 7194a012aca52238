# -----------------------------------------------------------------------------
# limits.toml   Rows of each limit kind for the crossing tests
# -----------------------------------------------------------------------------

[[spec]]
name   = "thr_dnl"
figure = "dnl.thr_dnl"
max    = 0.5
unit   = "LSB"

[[spec]]
name   = "unit_vsd_min"
figure = "dnl.unit_vsd_min"
min    = 0.8
unit   = "V"

[[spec]]
name   = "anodic_full_scale"
figure = "dnl.ian_fs"
min    = 41.8
max    = 46.2
unit   = "uA"

[[spec]]
name    = "thr_dnl_mc"
figure  = "dnl.thr_dnl"
max     = 0.5
samples = 40
corners = ["ss_cold"]

[[spec]]
name   = "area"
figure = "channel.area_um2"
max    = 80000

[[spec]]
name   = "residual_overshoot"
figure = "pulse.residual_overshoot"
max    = 5.0

[[spec]]
name   = "overshoot"
figure = "pulse.overshoot"
max    = 5.0
