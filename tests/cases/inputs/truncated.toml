fs_hz = 8333.3333

[gain]
table = "ota_gain.json"
corner = "tt"
corners = "notch_filter.limits.toml"

[capacitors]
C1 = 26.277786
C2 = 26.277786
C3 = 1.0
C4 = 1.0095594
C5 = 1.0
C6 = 1.0
C7 = 26.779371
Ch1 = 1.0

[[integrator]]
name = "first"
kind = "nagaraj86"
integrating = "C1"
holding = "Ch1"
inp