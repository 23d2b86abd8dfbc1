# Long record of the real-number model

The real-number model (model/pll_model.sv) runs for 200 us at each corner's committed parameter file, with the lock detector's RTL for ready. The reference is delayed by a quarter, three quarters and half a period at three points, and en is dropped twice, once for 0.4 us and once for 10 us. Every figure below comes from the model, none from transistors.

Lock is measured as in pll_lock (every later 1 us window of clk_out within 500 ppm of 48 MHz), from the event and within the span up to the next event. The ready columns give the first change of ready after the event, and the last column how long clk_out kept running after en fell.

Written by `make model-long` (tools/model_long.py, bench benches/model_long.sv).

### tt

| Event | At (us) | Lock from the event (us) | ready rises (us) | ready falls (us) | Last clk_out rise (us) |
|---|---|---|---|---|---|
| en rises | 0.100 | 2.840 | 3.965 |  |  |
| reference delayed by 90 degrees | 40.000 | 0.950 |  |  |  |
| reference delayed by 270 degrees | 70.000 | 1.190 | 2.065 | 0.133 |  |
| en falls | 100.000 |  |  | 0.000 | 0.002 |
| en rises | 100.400 | 2.832 | 3.957 |  |  |
| en falls | 140.000 |  |  | 0.000 | 0.002 |
| en rises | 150.000 | 2.857 | 4.023 |  |  |
| reference delayed by 180 degrees | 180.000 | 1.086 |  |  |  |

### slow

| Event | At (us) | Lock from the event (us) | ready rises (us) | ready falls (us) | Last clk_out rise (us) |
|---|---|---|---|---|---|
| en rises | 0.100 | 3.944 | 5.090 |  |  |
| reference delayed by 90 degrees | 40.000 | 1.242 |  |  |  |
| reference delayed by 270 degrees | 70.000 | 1.523 | 2.023 | 0.127 |  |
| en falls | 100.000 |  |  | 0.000 | 0.002 |
| en rises | 100.400 | 3.810 | 4.957 |  |  |
| en falls | 140.000 |  |  | 0.000 | 0.002 |
| en rises | 150.000 | 4.002 | 5.148 |  |  |
| reference delayed by 180 degrees | 180.000 | 1.419 |  |  |  |

### fast

| Event | At (us) | Lock from the event (us) | ready rises (us) | ready falls (us) | Last clk_out rise (us) |
|---|---|---|---|---|---|
| en rises | 0.100 | 2.007 | 3.298 |  |  |
| reference delayed by 90 degrees | 40.000 | 0.742 |  |  |  |
| reference delayed by 270 degrees | 70.000 | 0.982 |  |  |  |
| en falls | 100.000 |  |  | 0.000 | 0.002 |
| en rises | 100.400 | 2.040 | 3.290 |  |  |
| en falls | 140.000 |  |  | 0.000 | 0.002 |
| en rises | 150.000 | 2.023 | 3.315 |  |  |
| reference delayed by 180 degrees | 180.000 | 0.877 |  |  |  |
