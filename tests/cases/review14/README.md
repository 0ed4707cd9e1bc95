# Review 14 cases

These cases come from the review of the cold start change (lvt doubler nfets, the three-input
well selector, the x-node holds and the start-up cell feeds). They run with signoff sim from the
project's root, on the extracted cells, and none of them gates CI.

| Case | Command | Result |
|---|---|---|
| The R2 fault drawn on Mw3 is not caught by the R2 rows | `signoff run tests/cases/review14/fault_diode.toml --only faults` | faults FAIL: w1 stays within 17 mV of ground at every corner (misses:review14_diode_fault_rows) |
| Stage wells under ground in the negative cold start | `signoff sim tests/cases/review14/review14.toml cold_neg_wells --corner ss_cold -D run=ss` | w4 falls to -0.294 V and w3 to -0.198 V |
| VSTART at the fast and hot crossing | `signoff sim tests/cases/review14/review14.toml startup_unit --corner ff_hot --at vdrv=0.81 -D run=ff` | -0.611 V and +0.636 V against 0.65 V |
| Cold start settle time | `signoff sim tests/cases/review14/review14.toml cold_pos --corner ss_cold -D run=ss` | 277 us of the 300 us flip budget |
| Plate drive current of the unloaded chain | `signoff sim tests/cases/review14/review14.toml chain_supply --corner ff_hot -D run=ff` | 0.40 uA, well inside the supply row |

The cold start decks are the project's own benches/cold_pos.sp and benches/cold_neg.sp.
cold_neg_wells.sp is cold_neg.sp with the lowest level of each stage well printed.


The project's R2 fault is now `stage_well_drive_vout` in signoff/stages.toml, which the rows do
catch; this case stays here, with its own copy of the patch, as a listed miss.
