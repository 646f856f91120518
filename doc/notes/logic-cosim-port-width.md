# d_cosim port width

The first wrapper had a single 36-bit output port, and ngspice 45 hung in the first transient step of the bring-up deck. A reduced deck showed that an output port of up to 32 bits is carried correctly, that 33 bits gives wrong output values, and that 36 bits hangs. The Icarus side of d_cosim keeps one 32-bit value word a port, so wider ports are not supported. The outputs are now split into `switch[24:0]` and `code[10:0]`, which keeps the node order on the instance unchanged.
