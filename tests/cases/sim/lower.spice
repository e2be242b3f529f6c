* Lower resistor of the divider bench
R2 mid 0 1k
