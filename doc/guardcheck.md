# Guard-ring check

`make guardcheck` reads the built GDS of every cell in cells/ and checks that each device sits inside
the ring that its cell kind requires. DRC and LVS cannot see a missing ring, because a tap is only a
wire to them. The check therefore keeps its own table (tools/guard_rings.tcl) of the rings each kind
needs, apart from the generators, so that a generator that stops drawing a ring cannot also remove the
requirement. The kind of a cell is the generator that its instance file names.

| kind | device | ring | strap label |
|---|---|---|---|
| csinv | nfet | p+ tap outside nwell | VGND |
| csinv | pfet | n+ tap inside nwell | VPB |
| vtc_pair | nfet | p+ tap outside nwell | VGND |
| vtc_pair | pfet | n+ tap inside nwell | VPB |
| saff | nfet | p+ tap outside nwell | VGND |
| saff | pfet | n+ tap inside nwell | VPB |
| mirror | nfet | p+ tap outside nwell | VGND |
| mirror | pfet | n+ tap inside nwell | VPB |
| vdcell | nfet | p+ tap outside nwell | VGND |
| vdcell | pfet | n+ tap inside nwell | VPB |

## Rules

- A device is diff under poly. It is an nfet outside nwell and a pfet inside it. A gate across the nwell
  edge fails.
- A ring is tap under the right implant whose li1 strap lies on it and belongs to a net that reaches a
  label of the right supply through li1, mcon, met1, via1 and met2.
- A device passes when no path from outside the cell reaches it without crossing such a ring. A gap in
  the tap, a cut in the strap, a wrong implant or a wrong label each open the ring.
- The ring must carry licon on each of the four sides of the device. A licon counts for the left side
  when its centre lies left of the device box by more than it lies above or below the box, and likewise
  for the other three sides. A centre on the diagonal through a corner counts for neither side. The
  corner cuts of the top and bottom sides therefore do not make up for a bare left side.
- A kind missing from the table, an instance file without an emit line, a missing, truncated or garbled
  GDS, or a cell with no devices fails the run. The check passes only when every cell passed and at
  least one was checked.

The GDS reader (tools/gds.tcl) flattens SREF and AREF with reflection and 90 degree rotations. Other
angles, magnification, absolute transforms and round-ended or diagonal paths fail with a message.

## Tests

tests/guardcheck.test builds its cases from text descriptions in tests/cases/guard_*.txt with a small GDS
writer. It has a case just past each limit (a 5 nm gap in tap, strap and implant, a label 5 nm off its
shape, a licon on a corner diagonal and 5 nm to either side of it), nfet rings drawn by the sky130A
device generator with and without the contacts of some sides, the clean cell, the wrong type, wrong
supply, missing table entry, missing and garbled GDS, and a flat block of about 52,000 shapes and 2,000
devices. The block test prints its check time (4 s on this machine) for the CI time table, and its
result does not depend on it. The guard_ring_removed fault of tdlib.toml applies
tests/faults/guard_ring_removed.patch, rebuilds, and expects the check to fail csinv_both.

tests/all.tcl runs every test file in one interpreter and then compares the results with tests/misses.
That file lists the tests that fail for a known reason, one a line, each name followed by its reason.
A listed test keeps its correct expected result and runs in every CI run, so a fix or a change in its
result is seen at once. The run ends as follows:

| outcome | printed | run |
|---|---|---|
| listed test fails | `listed miss: NAME: reason` | passes |
| listed test passes | `listed miss now passes: NAME, remove it from tests/misses` | fails |
| listed test does not run | `listed miss did not run: NAME` | fails |
| other test fails | `failed: NAME` | fails |
| test file stops with an error or calls exit | `test file did not finish: FILE` | fails |
| pass and fail lines disagree with the tcltest tally | `tcltest output cannot be read: ...` | fails |
| tests/misses missing or a row without a reason | `all.tcl: ...` | fails |

A run limited with -match therefore fails when it leaves out a listed test.

## Known misses and limits

- guardcheck-7.1 (listed in tests/misses): a strap net that carries both a VGND and a VPWR label
  passes, although it shorts two supplies. The test runs in every CI run and is printed as a listed
  miss. A rule of one label per ring net would refuse intended ties such as VPB to VPWR, and the fix
  waits for an allowed-tie list in the table. LVS catches the short in the meantime, since the
  schematic has no such tie.
- guardcheck-2.21 (listed in tests/misses): in a wide ring, a top or bottom licon far to one side of
  a device lies further beside it than above or below it, so it counts for a bare left or right side.
  The side a licon counts for is taken from the device box, not from the ring side that holds the
  licon.
- The check sets no minimum ring width and no contact density. A 5 nm strap still counts as closed, and
  rings that abut and merge share their licons.
- Labels are taken as points, and the text must match the supply name exactly.
- Diagonal edges are cut into 20 nm steps. The error can only open a ring, never close one.
