# CTRL write of zero left the loop on

A write to CTRL with an N other than 30 or 31 was refused whole, so writing zero to turn the loop off set ERR and left `pll_en` high. A write with enable low now always turns the loop off and stops the sequencer, and only its N is refused (with ERR). The illegal_ratio case of the logic bench checks it.
