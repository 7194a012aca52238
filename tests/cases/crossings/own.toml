# -----------------------------------------------------------------------------
# own.toml   An own row beside the limits of the crossing tests
# -----------------------------------------------------------------------------

[[spec]]
name   = "idle_current"
figure = "idle.idd"
max    = 15.0
unit   = "uA"
