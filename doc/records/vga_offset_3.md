# vga_offset, attempt 3

Stage 1's input pair, load pair and PMOS loads were each repeated as six instances in parallel, in a scratch
copy of the tree on 2026-12-23. The offset bench at tt on the same 12 seeds as attempt 1 gave a sigma of
1.63 mV, still over the row's 1.5 mV, at a cost of 14 MHz of bandwidth at tt and about 540 more
transistors.

Analysis (the VGA guide and the row miss:vga_offset of the open list): stage 1 alone gave 3.1 mV from its
input pair, 1.8 mV from its load pair and 1.7 mV from its PMOS loads at Vctrl = 2.1 V, and stages 2 and 3
added an estimated 1.8 mV through stage 1's gain of 2.4. Stage 1 needs about 1 mV of its own and a gain of
about 4 at the top.
