# Trim overshoot read on the wrong reference track

The recorded trim sweep at tt read a closed-loop overshoot of 3.2e-7 % at code 3, against 3.8 % and 3.4 % at codes 2 and 4. The settling record of the trim testbench then ended each direction with a 300 us reference track, and the overshoot was read on the longest test track of the whole record. The rising and falling references are equally long, so the choice fell to the clock crossings, which differ by a fraction of a nanosecond. At code 3 the falling reference was 70 ps longer. A falling step settles into the idle loop (78 degrees of margin at code 3) and does not overshoot, while the rising step rings to 3.52 %.

The overshoot is now read on the reference track of each direction, and trim.overshoot_pct is the worse of the two, printed beside overshoot_rising_pct and overshoot_falling_pct. A cut of the code-3 record is kept among the test cases with its answer.
