# Layout script that failed without an exit status

With KLAYOUT_PATH pointing at a folder without the kit, `klayout -zz -r layout/wadosc_core.py` wrote no GDS and still exited with status 0, so `make layout` went on with an old GDS in build/. The script stopped with sys.exit when the SG13_dev library was missing, and KLayout's batch mode ignores sys.exit.

The script now raises an exception, which KLayout reports with status 1, and `make layout` removes the old GDS first and checks that a new one was written.
