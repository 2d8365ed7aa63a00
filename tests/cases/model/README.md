Parameter files that the model must refuse (tests/test_model.py), made small by hand from a
valid two-point file: `garbled.json` (cut short, not JSON), `missing_caps.json` (no C2),
`nan_gm.json` (NaN in Y_BA, gmF's B leg). The last two carry the conveyor's T, so that each
fails for its own fault alone.
