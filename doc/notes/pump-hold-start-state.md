# Hold bench started with dn running

The hold bench at tt read a free charge of +534 fC a cycle and a sink current of 6.1 uA before tune_hold rose, against -95 and -99 fC and 42 and 40 uA at ss_hot and ff_cold (pump_hold, commit 053a4d0, schematic). The divided clock lags the reference by 2 ns, so up should fire each cycle and the pump should sink about 100 fC. At tt dn ran for most of each cycle instead.

## Cause

The bench gave the PFD no initial state. Its operating point balanced each flip-flop's keeper against its inverter at mid-supply, with up_state at 0.93 V and reset at 0.84 V at tt, and at all three corners alike. How the first edges resolved that state depended on the corner, and at tt the PFD went on answering as if the divided clock led by about 10.5 ns.

## Fix

The bench starts the PFD armed and clear by an .ic on the arm, evaluate and state nodes of both flip-flops, the state in which tt and ss_hot rest between edges. The other pump benches that hold the PFD take the same state, and the release bench, which starts held, takes the held state with both arm nodes low.

| figure | tt before | tt after | ss_hot after | ff_cold after |
|---|---|---|---|---|
| free charge | 533.9 fC | -97.2 fC | -95.0 fC | -99.3 fC |
| sink current | 6.1 uA | 41.1 uA | 42.0 uA | 40.0 uA |
| switching time | 46 ps | 82 ps | 104 ps | 44 ps |
| hold_charge | -0.332 fC | 0.021 fC | 0.041 fC | 0.016 fC |

All are runs of `signoff sim signoff/pll.toml pump_hold` on the schematic. The hold_charge of -0.33 fC at tt in the note on the static phase error at the window's ends came from this start.
