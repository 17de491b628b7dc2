* a resistor whose value is no number
r1 a 0 1k
rbad a 0 abc
