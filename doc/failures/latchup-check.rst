Latch-up check holes
====================

layout/latchup.py, which stands in for the kit's LU.b, passed three layouts that it should
have refused.

- A tie whose Metal1 was a floating island counted as a tie, because the check asked only
  for a Cont under Metal1 on p+ Activ. It now flood-fills the metal and via stack from the
  top cell's GND text and counts a tie only when its Metal1 lies on that net.
- An empty top cell printed PASS, as did a cell of ties alone, because no N+ area means no
  area out of reach. A cell with no N+ area, or with N+ and no tie on GND, now fails.
- N+ drawn as Activ on another datatype (filler 1/22, or the mask datatype 1/20 outside an
  HBT) was never read, so it passed unjudged. Activ on a datatype that the check does not
  judge is now refused with exit 2.

Each hole has its own case in tests/test_latchup.py, and the five drawn blocks pass the
stricter check in ``make layout`` (CI run of 2026-12-25).
