# Trapezoidal ringing in the held-current ammeters

The first function runs showed the held current through the zero-volt ammeters swinging between 0.25 and 1.7 nA at 200 kHz for the whole hold, while the node voltages were smooth. The default trapezoidal integration rings on the capacitive summing nodes that the ammeters join. With `.option method=gear` the same run gave a steady held current. Every transient testbench uses Gear integration.
