# Trim register silent in the second transient

## What failed

The first cut of the power-up run with bif_trim in ngspice (d_cosim through Icarus) made the signal and the image transients in one ngspice session, as the tran deck had with voltage sources on the trim pins. The second transient, after `reset`, printed a warning and carried on with every trim pin at 0 V, so the image run was taken at code 0 while the signal run was at the trimmed code. Nothing in the exit code or in an error line showed it. A compiled module that was missing behaved the same way: ngspice printed "Unable to open input file", ran with the register's outputs at zero, and once hung.

## Cause

Icarus, run by d_cosim as a co-simulator, starts its own simulation once per ngspice session and cannot be restarted for a second analysis. A missing .vvp file is reported by Icarus, not by ngspice, so it does not count as an ngspice error.

## Fix

- The tran deck makes one transient per ngspice run, and bench_tran runs it twice, once for the signal and once for the image (phase_i = 270).
- bench_tran checks that build/rtl/bif_trim.vvp exists and is newer than rtl/bif_trim.sv before it runs, and fails on Icarus's messages in the log.
- From each run's trim pins it reads the code before the bus write (the reset code, 7) and at the end (the written code), and fails when either differs or when the pins settle inside the measurement window.

## Tests

- tests/test_tran_register.py reads synthetic pin records: the code with the most significant pin first, a code other than the one written, a wrong reset code, a write that settles in the window and a pin between the rails; a missing or stale register build fails.
- The tran bench at tt prints reset_code 7, register_code 8 and write_settled_us 4.50, and irr_2m_db 53.19 dB against 53.20 dB with voltage sources (`signoff sim signoff/bitimage_filter.toml tran --corner tt --samples 0`, this revision).
