# -----------------------------------------------------------------------------
# text_limit.toml   A row whose limit is text
# -----------------------------------------------------------------------------

[[spec]]
name   = "thr_dnl"
figure = "dnl.thr_dnl"
max    = "0.5"
