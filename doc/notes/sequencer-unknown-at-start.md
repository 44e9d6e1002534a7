# Sequencer state unknown when EN starts low

In the first converter run the sequencer raised BIAS_EN but never CLKEN, so the stage never pumped. The restart deck had passed because its EN pulses low before the real wake-up.

Cause: the flip-flops clear on the falling edge of EN. In silicon a low EN holds them cleared, but Icarus acts only on edges, and d_cosim sets its inputs to 0 at time zero without an event. With EN low from the start the count stayed unknown, and an unknown count never reaches 31. The synchroniser came up only because its data input is a constant.

Fix: the d_cosim build uses the simulation wrapper `sequencer_cosim`, which shows the core EN high for the first picosecond so that the clear gets its edge. The synthesised sequencer is unchanged. The reset test in Icarus must still show that no output is unknown in and after reset.
