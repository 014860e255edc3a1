# Zero setup slack from latch time borrowing

## Cause

The first constraints of cerastep_ctrl let the words change up to 80 ns after load falls, so at the
10 MHz word rate they arrived 30 ns after load had opened the latches again. OpenSTA then lets each
latch borrow the late arrival from its closing edge and reports the path into the latch with a slack
of exactly 0.00 ns. The routed design's worst setup slack was therefore 0.00 ns, which met the row
but said nothing about the margin, and any rounding below zero would have failed it.

## Fix

flow/cerastep_ctrl.sdc now times the words and rst_n from 5 ns to 40 ns after load falls, so every
word settles 10 ns before load rises and no latch borrows time. The setup slack then measures the
distance to the opening edge (9.39 ns at the fast corner), and the paths from the latches to the
enables and selects are timed from that edge against the 30 ns output budget.
