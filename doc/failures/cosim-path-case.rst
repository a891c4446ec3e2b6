Logic lost from the threshold bench's link runs on a path with capitals
=======================================================================

.ci/run on a clean clone of the documents-only commit after run S7 ended red: the threshold bench at tt had not finished after 60 minutes, so the three threshold rows gave no value. The clone sat under a mktemp folder whose name has capitals. The stalled link run's log began with ".../build/logic/gain_ctrl.vvp: Unable to open input file." in lower case and "mismatched XSPICE/co-simulator input counts: 6/0": ngspice lower-cases a .model line, quoted paths too, and the model bench wrote the compiled logic's absolute path into that line. The link deck then ran without the gain-control logic, with d_cosim holding no ports, and the bench's error filter did not look for either message.

The sign-off command's own benches were not affected, because it links the compiled logic into each run folder under a lower-case name. Every earlier CI clone also sat under a mktemp folder, so the threshold rows of the runs before this one most likely ran without the logic too; those run folders were not kept, so this is not known for certain. Run K1, the threshold bench with the fix from a clone under a path with capitals at tt (signoff sim, --samples 0, extracted tia), gave the same figures as run S7: 44 errors at 0.8 times the onset and none at 1.2 times, in 127 bits each.

Fix: the model bench names the logic as ./gain_ctrl.vvp and links the compiled logic into each run folder of a deck that holds the whole receiver, fails if the compiled logic is missing, and treats "unable to open" and "mismatched XSPICE" in an ngspice log as a failed run. Tests in tests/model/test_bench.py run the preparation and a mocked run from a folder with capitals.
