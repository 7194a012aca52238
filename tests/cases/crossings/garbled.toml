# -----------------------------------------------------------------------------
# garbled.toml   A limits file that is no TOML
# -----------------------------------------------------------------------------

[[spec]]
name   = "thr_dnl"
figure = dnl.thr_dnl
max    = 0.5
