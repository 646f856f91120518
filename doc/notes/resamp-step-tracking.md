# Top-plate tracking in the step bench

At ss_cold `amp_step` printed `final_v` = 0.7946 but `final_neg_v` = -0.7894. In the second conversion the bench's single tgate per top plate (6 kOhm at ss_cold) had not settled the 1 pF plate after the bottom plates jumped by up to 0.8 V, and 0.5 mV of differential error remained at release, eight times larger at the output. The first conversion starts from the operating point and did not see it. The bench now uses four tgates per top plate, and both steps give 0.7945 at ss_cold.
