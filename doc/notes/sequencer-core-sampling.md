# Sequencer reads of hit and bit

## 1 Design

In the loop cycles the sequencer reads hit and bit on the rising edge that also starts the next discharge. Both inputs go only to the D pins of two flops (the first hit synchroniser stage and a bit sample flop), and the reflected-to-binary step uses those samples one edge later. The code therefore appears one period after g6 is read, and DONE rises on the edge that also raises arm for the next arming.

## 2 Failure met

The first version used hit and bit combinationally at the read edge, through the out-of-range mux and the exclusive-or into the code and shift registers. The core latches bit at about 3.25 ns after the edge at ss_1v62_m40, which leaves 0.75 ns for that logic and the flop setup at the slow Liberty corner with a 5 % derate. Three to four gates of sky130_fd_sc_hd at ss_100C_1v60 do not fit in it. The problem was found while writing the flow constraints, and the first version was not run through the flow.

## 3 Fix

The inputs are now sampled directly, and the flow constrains them with an input delay of 3.25 ns. A late hit that lands near the edge can only make one flop metastable, and it then has a full period to resolve before it is used. The conversion takes one period longer, which still leaves the budget below 50 ns.
