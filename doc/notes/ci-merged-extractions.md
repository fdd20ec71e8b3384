# CI after the merged extractions

The first clean-clone `.ci/run` on commit 7521667 failed in two places, both in the flow added for
the merged extractions (commit e5cb586); every row of signoff/verlna.toml passed in it.

- signoff/vcas_bias.toml's fault vcas_bias_source_tie_on_ib did not build. `make layout-vcas_bias`
  extracted and merged every drawn block, and the fault's layout has no vss port, so
  layout/merge_fingers.py refused it (the drawn ports are not the schematic's) and the build failed,
  which signoff counts as no catch. The merge now runs only for the blocks whose merged netlist the
  rows simulate (MERGED in the Makefile: lna_core and in_pad); the fault builds and LVS catches it.
- meas/netlists.py took lna_core and in_pad for schematics in all 130 run folders. signoff writes
  the file's own title line, `* NAME`, between its header `* NAME, extracted by the project` and the
  `.subckt`, and the check read only the line just before the `.subckt`. It now reads the comment
  lines just before it; tests/test_netlists.py's own-extraction case has the title line as signoff
  writes it.

Run R, which had checked the rows, ran only signoff/verlna.toml; neither the leaf configurations nor
the netlist check ran on e5cb586 before this CI run.
