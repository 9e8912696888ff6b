# Model bench

## Out of memory in the sign-off run

The first CI run with the model (commit 950363e) lost the model bench at tt and ss_cold: the kernel's out-of-memory killer stopped two ngspice runs of its mismatch decks, so the yield and sndr rows had no value, and the planted ladder fault could not be judged either. Each of those decks held fifteen seeded comparators (five at each of positions 1, 8 and 15) and took 3.3 GB, because every seeded device carries model cards of its own. Two such decks a corner, three corners at once and the converter runs beside them passed the machine's 24 GB.

Each sample deck now holds one seeded comparator a position, and fourteen seeds give 42 samples instead of 30. A run peaks at 0.7 GB, and the three corners together took 567 CPU-s against about 560 before (`signoff sim -j 3 signoff/levcal4.toml model --corner tt,ss_cold,ff_hot`, 108 s wall). The decks of three comparators run faster under ngspice's default solver than under KLU, so they no longer set KLU.
