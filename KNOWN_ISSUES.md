# Known issues

This file lists what breaks the kit's rules or the project's own limits where the sign-off cannot show it. Each entry is named as the sign-off would name its item (`pad:drc:CELL/RULE`) and gives its figure. What the sign-off reports and the project has not met yet is a row of `signoff/pending` instead.

## Rules that the sign-off does not judge

| Rules | Why the sign-off misses them | Check that stands in |
|---|---|---|
| M1.e, M1.f (Metal1), Mn.e, Mn.f (Metal2 to Metal5) | The kit's KLayout deck takes each as a shielded separation between the metal and its own wide part. It reports a narrow line beside a wide one, but two lines that are both wider than the rule's width shield each other, and the deck reports nothing there. The sign-off runs that deck. | `make wide-space` (`ufpadskew/widespace.py`), a stage of `make test`, measures the four rules on every cell without shielding and fails on any gap. |

## Open entries

None. `make wide-space` finds no gap in any cell, and `make test` fails when it finds one.
