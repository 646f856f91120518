# KLU kept out of amp_gain

Every transient deck runs with `.options klu`. The same option in amp_gain, which is two DC sweeps,
made the post script fail at tt with "the amplifier is not inverting everywhere inside the output
range". We did not look for the cause inside the solver. amp_gain keeps the default sparse solver,
as do the AC decks and cmp_noise. amp_loop must keep it in any case, because the model also runs it
with a .noise analysis, which KLU breaks.
