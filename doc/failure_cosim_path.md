# Trim register not found from a path with capital letters

## What failed

The tran bench failed in a clone whose path holds a capital letter, so `make run` failed there too. Icarus reported that it could not open the compiled register under the clone's path in lower case, and d_cosim then printed "mismatched XSPICE/co-simulator input counts: 7/0", which bench_tran takes as a register that did not run.

## Cause

ngspice lower-cases the string arguments of a .model line. The tran deck named the compiled register by its whole path (`$ROOT/build/rtl/bif_trim.vvp`), so any capital letter in the project's path gave Icarus a file that does not exist.

## Fix

- bench_tran checks the age of build/rtl/bif_trim.vvp as before, then copies it into the run folder as bif_trim.vvp (meas/bench.py, place_register).
- The tran deck names the register by that relative, lower-case path. ngspice runs in the run folder, so Icarus opens the copy.
- The deck's stop time is the parameter stop, 50 us unless a run sets it, so that a short run of the same deck can be made.

## Tests

| Test | What it checks |
| --- | --- |
| tests/test_tran_register.py | The deck names the register only by the copy's name, and place_register copies the build and refuses a stale one. |
| tests/test_tran_clone.py | A copy of the tree at a path ending in Clone, with the register built there by `make rtl`, runs the tran deck through bench.place_register and bench.tran_run at tt for 3.2 us with code 8 written. The pins must read code 7 under reset and after release, and code 8 from 100 ns after the write edge. |

The clone test takes about 25 s. Run once with the deck's old whole-path line, it fails on the "mismatched XSPICE" line.

The whole tran bench at tt, run from a path in lower case (`signoff sim signoff/bitimage_filter.toml tran --corner tt --samples 0`, revision 03d19be, 15 minutes), prints trim_code 7, reset_code 7, register_code 7, write_settled_us 4.50 and irr_2m_db 53.05 dB. tt trims to the reset code, so that run does not show the write on the pins, which the clone test does with code 8.
