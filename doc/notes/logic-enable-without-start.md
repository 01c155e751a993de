# Enable without start left the sequencer idle

A CTRL write with enable high and start low after a write with enable low turned `pll_en` on but left the sequencer in IDLE, and a relock asked with it was never served, since a relock was taken only from TRACK, FAILED, HOLD_SETTLE, CONFIRM or RELEASE.

Such a write now goes through BIAS, whose 8800 cycles cover the feed filter's settling, and then to PLAN with the stored counts, or to HOLD_SETTLE with the override set. Without stored counts it still waits in IDLE for a start. The enable_without_start case locks after 8802 cycles of bias wait with no calibration window (logic bench, commit 5c092e7, working run outside CI).
