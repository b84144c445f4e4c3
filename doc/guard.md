# guard, the tap ring

guard draws a closed ring of tap around a rectangle: p+ tap on the substrate tied to VGND, or n+ tap
in an n-well tied to VPB. The ring carries a full li strap and licon along each side. The contacts
stop 0.3 um short of each corner, as in the kit's own rings, so the cuts of two sides never meet.
Other generators call `tdlib::guard::draw` and `tdlib::guard::pad` to ring their own devices, and
csinv does so for both of its rows.

## Ports

| port | function |
|---|---|
| VGND | strap of a p ring |
| VPB | strap of an n ring and its n-well |

A generator that draws its own ring brings the strap out on a metal1 pad with one mcon.

## Parameters

| parameter | default | range | meaning |
|---|---|---|---|
| type | p | p or n | tap type |
| width | 0.17 um | 0.17 to 1.0 um | ring width, at least the li strap |
| inner_width, inner_height | 2.0 um | 0.6 to 200 um | the rectangle inside the ring |

Dimensions are plain decimals on the 5 nm grid. The check refuses anything else with a `tdlib: guard:`
message, as for every generator. A ring wider than 1 um adds no contact row, and 200 um is more than
the side of any block the plan expects.

## Sign-off

A guard cell alone holds no device, so LVS has nothing to match and DRC has no device to judge the
ring against. No guard cell therefore stands in the library list of signoff/tdlib.toml. The generator
is judged through the rings of the csinv cells and their size sweep, which DRC, LVS, extraction and
the guard check (`make guardcheck`) take in every CI run. tests/emit.test draws a p ring and an n ring
alone under Magic and checks their layers and ports.
