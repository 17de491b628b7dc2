`worked_example.raw` was written by ngspice-45 in `build/runs/dc/worked_example/` during `windowfit bench dc tests/cases/dc`. `garbled.raw` is the same file with one digit of `v(2)` replaced by a letter, and `truncated.raw` is the same file without the value of `i(v1)`.
