Power-up wait before a trim
===========================

The correction legs of all fifteen segments take their gate from vbc, the diode of 64 legs in the bias block,
which MNC feeds with 12.5 uA. vbc carries the gates of all 945 legs. A fast supply ramp lifts it with vdd, so the
legs carry no current, and MNC then pulls it down to its level (0.62 V at tt). After a 10 ns ramp at tt it fell at
0.19 V/us between 1 and 4 us, which puts about 65 pF on the node while the legs are off (an estimate from that
slope and MNC's 12.5 uA). Until vbc is down, each segment is low by up to its whole correction current, 8 LSB at
code 32. A trim run in that time finds every segment below the reference at every code and stores 63 for the
segments that it searches first (from the search's rule; no trim was run after a power-up).

The run
-------

One ``signoff sim`` run of a deck outside the project on commit a89beca, at 27 C and 1.8 V with tt, ss and ff
transistors and typical passives, no mismatch: the analog top with the extracted core (capacitance only) and
every other block as its schematic, in normal mode with every correction code at 32, at code 512, with 2 pF on
vout.

- The level: from the operating point with vdd at 1.8 V, ten clk edges latch the code and vout is read 200 ns
  after the last. The LSB is that level over 512.
- The power-up: from zero volts on every node (``uic``), vdd ramps linearly to 1.8 V. The code pin that is high
  and the pins held high follow the supply. The bias sink draws 25 uA with a compliance of 50 mV, so it cannot
  pull the pin below ground. clk runs ten 20 MHz cycles from 500 ns after the ramp's end and then stays low.
- The figure: the time from vdd crossing 1.62 V until vout stays within 0.5 LSB of the level, read from the
  written waveform, with the maximum step at 5 ns and reltol 1e-4.

+-----------------+----------+----------+----------+----------+
| transistors     | 10 ns    | 10 us    | 30 us    | 100 us   |
|                 | ramp     | ramp     | ramp     | ramp     |
+=================+==========+==========+==========+==========+
| tt              | 14.20 us | 11.31 us | 6.12 us  | 10.52 us |
+-----------------+----------+----------+----------+----------+
| ss              | 14.39 us | 11.55 us | 6.46 us  | 10.52 us |
+-----------------+----------+----------+----------+----------+
| ff              | 14.01 us | 11.06 us | 5.78 us  | 10.52 us |
+-----------------+----------+----------+----------+----------+

The faster the ramp, the later vbc comes down. With the 100 us ramp the code is latched only from 500 ns after
the ramp's end, 10.4 us after vdd crossed 1.62 V, and the output was within 0.5 LSB of the level from the first
clk edges; 10.52 us is the bench's clock there, not vbc. At tt with the 10 ns ramp the output was 64.4 LSB low
2 us after the ramp, 65.1 LSB low at 5 us and 11.7 LSB low at 10 us.

The datasheet asks for 20 us (400 clk cycles) after vdd reaches 1.62 V, 5.6 us over the worst figure above.
Temperatures and supplies other than 27 C and 1.8 V, the passives' corners, mismatch and ramps slower than 100 us
were not run.

Convergence check
-----------------

The figure is a settling time to a band of 0.5 LSB, so the tt run with the 10 ns ramp was repeated with the
maximum step halved to 2.5 ns (0.5 ns for the level) and reltol at 1e-5. It read 14.212 us against 14.211 us, and
the level was the same to 1 uV.
