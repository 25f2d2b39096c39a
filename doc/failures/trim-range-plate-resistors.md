# The plate resistors slowed the falling step past the top trim code

With the plate resistors in place, the falling 4 nA step at slow_cold and code 7 settled in 44 us (schematic, interpolated between test lengths) against 37 us without them. The resistors add RZ gm1 gm2 CH to the damping of the closed loop, so its slow pole gm2/(CH (1 - gm2/gm1 + RZ gm2)) fell by about a tenth at idle, where a falling step ends. Code 7 was already the top of the range.

Fix: the trim mirror keeps code 4 at the nominal eight units and widens the top, with a base of two units and bits of two, three and six units (2, 4, 5, 7, 8, 10, 11 and 13 units for codes 0 to 7). Code 7 gives 13/8 of nominal instead of 11/8, and the falling step at slow_cold read 38 us on the schematic and 38.0 us extracted. A first law of one base unit and bits of 2, 4 and 7 units reached 14/8, but its code 0 was an eighth of nominal, and the function testbench, whose next cell is tied to code 0, read 3.9 % at slow_cold, because the next cell settled slowly under the held current. The next cell now runs at code 1, which gives the old code 0's half of nominal. The larger bias at code 7 costs 1.3 nA, which the common-mode reference pays back with one 5 nA source instead of two.
