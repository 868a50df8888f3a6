Made-up test input for doc/make_datasheet.py, shaped like the build/signoff folder of a sign-off
run. Every value here is invented for the tests and is not a simulation result. The parameter
files, calibration results, calibration logs and offset logs under run/ are written by
make_tree.py, and values.csv, table.md and the energy bench's run.log are typed in.

