# Stage tables

The stage tables of chain_basic were written in a full build of commit d3bb3dc, by
`python -m chops simulate chain_basic` (spice_stages.csv) and, with the case-analysis leak columns
added, by `python -m chops stages chain_basic` of the code that adds them (sta_stages.csv). They are
copied here unchanged.

The spice_stages.csv of chain_complex, resistive, tristate_a0 and tristate_a1 were written by
`python -m chops simulate` at commit 81eb767 and are copied here unchanged. The same command at that
commit writes chain_basic's spice_stages.csv byte for byte as it stands here. tests/test_sdf.py reads
all five.

The ramp_stages.csv and own_stages.csv of chain_basic were written by `python -m chops rerun` and
`python -m chops reduce` of commit b694279, on a build that holds the stage tables above and fresh
cell records, and are copied here unchanged.
tests/test_regression.py reads them with the two stage tables of chain_basic and the committed own
Liberty sample.

The ramp_stages.csv and sta_stages.csv of blocked were written by `python -m chops stages blocked`
and `python -m chops rerun blocked` of the commit that adds the case, on a full build of commit
2248f81, and are copied here unchanged. tests/test_blocked.py reads them with the cell records in
`records`, which `records/trim.py` cut from the same build after `python -m chops blocked`.
