* Lower resistor of the divider bench, three times the value
R2 mid 0 3k
