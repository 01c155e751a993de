# Closed-loop logic cases over their CPU

The cocotb cases of `pll_ctrl` around the plant took 338.5 s of CPU in the logic bench at tt and 172.0 s for the model part's eleven cases at tt on commit 964cab1. A case of the model part took 11 to 14 s for 112,674 reference cycles of `cold_start_2g48`, about 100 us a cycle, and each case built the harness and started Icarus and Python again in its own folder.

## Cause

Timers around the parts of one cycle of `cold_start_2g48` (plant.json of the model part's tt run of the base CI run, 11.8 s of simulation) gave:

| part | seconds | share |
|---|---|---|
| the plant's `advance` | 1.69 | 14% |
| reading `monitor` through cocotb's LogicArray | 0.78 | 7% |
| writing `edges`, scheduled to the ReadWrite phase | 0.81 | 7% |
| the rest of the cycle in Python | 0.51 | 4% |
| waiting for the next edge (Icarus and cocotb's scheduler) | 7.80 | 66% |

Icarus alone, running the harness with `pll_ctrl` idle for 1.4 ms and no cocotb, took 4.69 s, against 0.03 s for the clock alone, so about 42 us a reference cycle goes to the RTL. Half of it is the loop of `gray_to_binary` in `div_counter`, called twice a cycle: the same function written as a chain of shifts ran the idle design in 0.25 s against 0.53 s for 0.14 ms. The rest of the wait is cocotb's second callback each cycle, a ReadWrite that only applies the scheduled write of `edges`. The eleven model cases spent 137.9 s in their simulations and 34 s in building and starting them.

The plant's arithmetic was already in plain Python floats. Closures that hold each segment's constant terms gave the same traces bit for bit but ran a replay of the case's 112,674 cycles in 1.82 s against 1.58 s, and were left out.

## Fix

- The monitor word is read as the simulator's raw bits, which give the same integer as LogicArray and fail on x or z alike.
- The edge word is written at once (cocotb's Immediate) when every edge of it lies ahead of the current step, since the harness only schedules `div_clk` at delays from that step, and keeps the scheduled write for an edge due at that step. The cycle then needs one callback.
- The harness's edge word is cleared at reset, so that a case that follows another in one simulation starts from the same word.
- The model part runs its eleven cases in one simulation with one build (`run_outcomes`), as the logic bench does.

Every case's outcome file (registers, events with their times, checks, passed, cycles) and trace file were compared byte for byte before and after, for the 32 cases of the logic bench at tt and the eleven of the model part at tt on the plant of the model part's tt run. All are identical, and `bring_up.txt` too.

| run at tt, core 4 alone | 964cab1 | ed2a791 |
|---|---|---|
| logic bench, `signoff sim signoff/pll.toml logic` | 338.5 s | 290.0 s |
| model part's eleven cases, `logic_outcomes` | 172.0 s | 124.6 s |

An unrolled `gray_to_binary` in the RTL would save about another 2.8 s a model case and about 80 s of the logic bench, by the idle figures above.
