# -----------------------------------------------------------------------------
# no_limit.toml   A row with neither min nor max
# -----------------------------------------------------------------------------

[[spec]]
name   = "thr_dnl"
figure = "dnl.thr_dnl"
unit   = "LSB"
