# Written for tests/test_blocknet.py
[LUSHRCC_X1]
kind = "level_shifter"

[LUISOLO_X1]
kind = "isolation"

[LUHDR_X4]
kind = "switch"

[LURDFF_X1]
kind = "retention"
