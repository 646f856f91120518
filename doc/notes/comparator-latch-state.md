# Latch state loading the comparator outputs

In the first cut of `cmp_decide` at tt, the comparator decided +1 mV inputs the wrong way and every delay measure found no edge of q. The NAND latch had sb on the transistor at the output end of the NMOS stack. With q low, that transistor sat with its source at ground and its full channel capacitance on outn, while its partner on the rb side had its source near vdd and a much smaller gate load on outp. The outputs therefore fell at different rates, which outweighed a 1 mV input. Moving sb and rb to the grounded end of the stacks removed the wrong decisions.
