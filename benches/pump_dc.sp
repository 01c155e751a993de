charge pump current and matching against tune
* one pump at code 40, swept first with up on (sink) and then with dn on (source)
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
ibias vdd ibias 10u
vtune tune 0 1.0
xpump vdd 0 up upb dn dnb lo ibias hi lo hi lo lo lo tune charge_pump
.dc vtune 0.05 {vdd} 0.01

.control
set num_threads=1
run
let sink_ua = -i(vtune) * 1e6
let supply = v(hi)[0]
let top = supply - 0.2
set top = "$&top"

* the same pump sourcing, so that its mismatch samples compare its own two sides
alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = $&supply
alter vdnb dc = 0
run
let sink_ua = dc1.sink_ua
let source_ua = i(vtune) * 1e6
let mismatch_pct = 200 * (source_ua - sink_ua) / (source_ua + sink_ua)
meas dc sink_0v4 find sink_ua at=0.4
meas dc source_0v4 find source_ua at=0.4
meas dc mismatch_0v4 find mismatch_pct at=0.4
meas dc sink_1v0 find sink_ua at=1.0
meas dc source_1v0 find source_ua at=1.0
meas dc mismatch_1v0 find mismatch_pct at=1.0
meas dc sink_1v4 find sink_ua at=1.4
meas dc source_1v4 find source_ua at=1.4
meas dc mismatch_1v4 find mismatch_pct at=1.4

* compliance, the tune range over which each current stays within 10% of its value at 1.0 V
let sink_share = sink_ua / sink_1v0
let source_share = source_ua / source_1v0
meas dc compliance_low_v when sink_share=0.9 rise=1
meas dc compliance_high_v when source_share=0.9 fall=last
* currents and matching at the top of the compliance, vdd - 0.2 V
meas dc sink_top find sink_ua at=$top
meas dc source_top find source_ua at=$top
let source_top_pct = 100 * source_top / source_1v0
let sink_top_pct = 100 * sink_top / sink_1v0
let mismatch_size = abs(mismatch_pct)
meas dc mismatch_worst_pct max mismatch_size from=0.3 to=$top
print compliance_low_v compliance_high_v sink_top_pct source_top_pct mismatch_worst_pct

* each side at 1.0 V against the code's 40 steps of 1.25 uA
let code_current_ua = 40 * 1.25
let current_error_pct = 100 * max(abs(sink_1v0 - code_current_ua), abs(source_1v0 - code_current_ua)) / code_current_ua
print current_error_pct
.endc
.end
