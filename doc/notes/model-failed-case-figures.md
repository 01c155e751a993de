# Lock time taken from a case that failed its checks

The model part printed each logic case's lock time and took `lock_time_us` over all five cases without reading whether a case had passed its own checks. At ss_hot the band-step relock at 2.48 GHz fails them: after the bands drift by three quarters of a band step, the confirm window steps the loop from band 0 to band 1, where it locks at 0.9311 V, below band 1's low tap of 0.9328 V, with pump code 25 against 30.5 from the plant's slope there (-18.1%, against the case's 11%). Its lock time still went into the row, and no bandwidth or margin was taken at the band and code that a band step leaves.

The model part now refuses such a case before taking any figure from it: it must pass its own checks in cocotb, end within 10 ppm of its channel, and lock between its final band's outer taps. A refused case leaves its own figures and every worst over it unprinted, with the reason on stderr, and the part still ends normally so that the bench's other rows keep their figures. Each relock is also judged at its final band, code and lock point. With that, `lock_time_us` is not printed at ss_hot (model bench, `signoff sim signoff/pll.toml model --corner ss_hot -j 1`, commit 7e456af, model with the control logic), and the band-step case itself stays a failure of the control logic's band step.
