# vga_offset, attempt 2

Stage 1's input and load pairs were each repeated as six instances in parallel, in a scratch copy of the
tree on 2026-12-23. The offset bench at tt on the same 12 seeds as attempt 1 gave a sigma of 2.26 mV. The
row asks for at most 1.5 mV.
