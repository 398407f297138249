# vga_offset, attempt 1

Stage 1's input and load pairs were each repeated as three instances in parallel, in a scratch copy of the
tree on 2026-12-23. The offset bench at tt on 12 fixed seeds gave an input-referred offset with a sigma of
2.97 mV, against 5.69 mV for the stage as built on the same seeds. The row asks for at most 1.5 mV.
