# Sequencer testbench and flow: failures met while building them

## Frame table typed one tick long

The first frame table of tests/logic/ppg_seq_tb.sv had led high from tick 7 to tick 32 inclusive,
26 ticks instead of 25, because the last tick of the window was typed as asserted. A script that
listed the first and last asserted tick of each row showed it before the first run. Each row was
then written again from the frame table's bounds, and the comment above the rows numbers the ticks.

## Icarus refused the table as a parameter array

Icarus 13.0 stops with "unpacked array parameters are not supported yet" on a localparam string array.
The rows and the output names are now returned by two functions with a case statement.

## Reset levels read from the wrong end

With the reset levels as a localparam string ("1000000"), every reset check failed on rst_int.
Icarus keeps a string parameter as a packed vector, so index 0 is its last character, not its first.
The reset levels are now written as a comparison on the output index. The frame rows come from a
function of type string, where index 0 is the first character, as the passing run shows.

## The reset test alone does not see a missing reset

The RTL's window function casts the tick to int, which turns an unknown tick into 0, so with the
reset branch taken out the outputs are still known and reset_unknowns stays 0. The testbench does
see it: 1,148 failures on a scratch copy of the RTL with the reset branch disabled. No change was
made, because the reset test checks the outputs as the specification asks and the testbench covers
the counter.
