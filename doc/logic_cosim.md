# Logic co-simulation: failure notes

The whole-circuit decks run the logic (rtl/txdac_logic.sv) in Icarus through the d_cosim model of ngspice. A d_state table from build/codes steps the codes in on the falling edges of bbclk, and the kit buffers (sg13g2_buf_4) drive the analog lines from vdig. Run `make` before any deck, so that build/txdac_logic.vvp and the code tables exist.

## Code table path given as a string parameter

The fragment first read the table's path from a string `.param`, so that a deck would only set that parameter. ngspice lowers the case of a string parameter, path included, so d_state could not open a table under a folder with capitals in its name, and the run stopped with "D_STATE: failed to open state file". A quoted string written directly in a `.model` line keeps its case. You must therefore define the model in the deck itself:

```
.model logic_codes d_state(state_file="$ROOT/build/codes/ssb.txt" clk_delay=10p reset_delay=10p)
```

signoff replaces `$ROOT` with the project's folder. Give both delays, because d_state defaults them to 1 ns.

## Negative values in `compose`

In the control language, `compose wave values 0 -17` reads `0 -17` as one subtraction, so the vector came out short and indexing it past its end printed "upper limit" warnings, which void a run under signoff. Put every negative value in parentheses, as in `compose wave values 0 (-17)`.

## Comparisons in `let`

`let count = count + (value > 3)` fails because `>` redirects output in the control language. Use the operators `gt`, `lt`, `ge` and `le`.
