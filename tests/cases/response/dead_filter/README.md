# Dead filter records

settings.txt, plus.txt and minus.txt are the records of bench/notch_filter/response.sp at tt on the
schematic netlist with tests/faults/ota_bias_to_vdda.patch applied, written by
`signoff sim signoff/notch_filter.toml response --corner tt --schematic --samples 0` in a patched
copy after `make renew netlist benches`. Both OTAs are off, so the fit leaves a residual of 461 uV.
