# Search logic flow: 48 hold buffers on a 35 ns clock

## Cause
The first SDC set a clock uncertainty of 0.25 ns for setup and hold alike. Every register takes its falling-edge clock through its own inverter at the end of a balanced tree, so register-to-register paths had little natural hold slack, and with HOLD_SLACK_MARGIN 0.1 the resizer inserted 48 delay cells after clock tree synthesis (36 endpoints). The netlist grew from 144 to 240 cells.

## Fix
The uncertainty is now 0.25 ns for setup and 0.1 ns for hold. The flow inserts 6 hold buffers and ends with 198 cells, and the flow bench, with its 5% derate, reads a worst hold slack of 0.09 ns at the fast corner.
