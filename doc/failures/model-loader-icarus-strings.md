# Model parameter loader: Icarus string handling

## Cause
The first loader in model/curlew_if.sv used a queue of words, an associative array of key counts and a `case` on the key string. Icarus Verilog 13 refuses reference arguments and associative arrays in this use, compares strings in `if` but not in `case` (vvp stopped with "%cmp/u operand width mismatch"), ignored a `break` in the word loop, and read the escape `"\r"` as the letter r, so `comp_ratio` was split into `comp_` and `atio`.

## Fix
The loader splits each line into a fixed array of words, tests whitespace by character code (32, 9, 13 and 10), skips a comment with a flag instead of `break`, and looks keys up by index through two small functions. A missing, repeated or unknown key, a wrong value count, a value that does not parse and an unreadable file each stop the run with `$fatal`, which ends vvp with status 1. Each case was run by hand against the first parameter file.
