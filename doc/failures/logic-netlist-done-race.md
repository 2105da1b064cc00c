# Search logic bench: the code moved after done on the routed netlist

## Cause
The bench took the code on the rising edge of done. In the zero-delay netlist simulation done can rise a delta cycle before the last decision reaches trim, so sections f and j read the code before the last trial's bit (19 instead of 18) and then flagged every later slot as a moved code. The RTL updates both on the same nonblocking assignment and passed.

## Fix
The bench now takes the code 2 ns after done rises, inside the slot, and compares trim with it in every later slot. Both simulations then agree on every section.
