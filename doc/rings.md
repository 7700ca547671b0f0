# Guard rings

Every switch group of rect144 sits inside closed tie rings. An NMOS lies inside a ptap ring (p+
Activ under pSD on the substrate) on VSS. A PMOS lies inside an ntap ring (n+ Activ in its own
n-well) on VOUT, and that well lies inside a ptap ring on VSS. The generator draws each ring as
Activ with its implant, a row of contacts and a Metal1 loop over the tie.

## The ring check

`make check-rings` runs `scripts/check_rings.py` in `klayout -zz` on the emitted swn and swp. A
ring counts as closed when the following all hold.

- The tie Activ is one polygon with a hole.
- The Metal1 over the tie is one polygon with a hole.
- The contacts on that Metal1, each grown by 0.5 um, merge into a loop, so no two neighbours are
  more than 1.0 um apart and no side is bare.

A MOS gate (GatPoly over Activ under ThickGateOx) is enclosed when it lies in the hole of all three
loops. The check prints one line for each ring and fails with "no guard ring" and the devices left
outside. A missing, empty or garbled GDS, a cell with no transistor and a missing KLayout each
fail. The cases are in `tests/rings.rs`, where the broken layouts are made from a fresh emit at
run time.

## The remove_guard_ring fault

`tests/faults/remove_guard_ring.patch` makes the generator drop the ptap ring of swn. signoff
plants it with `make emit` as the build and `make check-rings` as the command, which must print
"no guard ring". We also ran the kit's DRC on the patched layout
(`signoff run signoff/rect144.toml --only drc` in a patched copy, commit 93f1540). It failed on
rule LU.b alone (N+Activ in PWell further than 20 um from a substrate tie), with two markers in
swn at (27.42, 7.24) and (9.52, 7.24) um. In this cell no other substrate tie remains, so the kit's latch-up rule sees the missing
ring too. A group with another tie within 20 um would pass LU.b without its ring, while the ring
check still fails it.
