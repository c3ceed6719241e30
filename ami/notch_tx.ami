| generated at commit 04b3e99 with uncommitted changes by python3 -m ami.generate --from-runs, from earlier runs of python3 -m ami.generate; do not edit
| from the transistor runs below (schematic, ASAP7 predictive models), kept reduced in build/ami_runs
| run tt calibration: build/ami_runs/tt/calibration, 2026-12-22, commit 04b3e99 with uncommitted changes
| run tt iv: build/ami_runs/tt/iv, 2026-12-22, commit 04b3e99 with uncommitted changes, 163 CPU s
| run tt capacitance: build/ami_runs/tt/capacitance, 2026-12-22, commit 04b3e99 with uncommitted changes, 84 CPU s
| run tt ramp: build/ami_runs/tt/ramp, 2026-12-22, commit 04b3e99 with uncommitted changes, 205 CPU s
| run tt reference: build/ami_runs/tt/reference, 2026-12-22, commit 04b3e99 with uncommitted changes, 398 CPU s
| run tt independent: build/ami_runs/tt/independent, 2026-12-22, commit 04b3e99 with uncommitted changes, 589 CPU s
| run ss_hot calibration: build/ami_runs/ss_hot/calibration, 2026-12-22, commit 04b3e99 with uncommitted changes
| run ss_hot iv: build/ami_runs/ss_hot/iv, 2026-12-22, commit 04b3e99 with uncommitted changes, 190 CPU s
| run ss_hot capacitance: build/ami_runs/ss_hot/capacitance, 2026-12-22, commit 04b3e99 with uncommitted changes, 81 CPU s
| run ss_hot ramp: build/ami_runs/ss_hot/ramp, 2026-12-22, commit 04b3e99 with uncommitted changes, 193 CPU s
| run ss_hot reference: build/ami_runs/ss_hot/reference, 2026-12-22, commit 04b3e99 with uncommitted changes, 383 CPU s
| run ss_hot independent: build/ami_runs/ss_hot/independent, 2026-12-22, commit 04b3e99 with uncommitted changes, 573 CPU s
| run ff_cold calibration: build/ami_runs/ff_cold/calibration, 2026-12-22, commit 04b3e99 with uncommitted changes
| run ff_cold iv: build/ami_runs/ff_cold/iv, 2026-12-22, commit 04b3e99 with uncommitted changes, 161 CPU s
| run ff_cold capacitance: build/ami_runs/ff_cold/capacitance, 2026-12-22, commit 04b3e99 with uncommitted changes, 53 CPU s
| run ff_cold ramp: build/ami_runs/ff_cold/ramp, 2026-12-22, commit 04b3e99 with uncommitted changes, 209 CPU s
| run ff_cold reference: build/ami_runs/ff_cold/reference, 2026-12-22, commit 04b3e99 with uncommitted changes, 437 CPU s
| run ff_cold independent: build/ami_runs/ff_cold/independent, 2026-12-22, commit 04b3e99 with uncommitted changes, 632 CPU s
| run channel: build/ami_runs/channel_ac, 2026-12-22, commit 04b3e99 with uncommitted changes, 51 CPU s
(notch_tx
    (Description "25 GBd NRZ SST transmitter with a 30-slice FFE")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True))
    )
    (Model_Specific
        (pre_slices (Usage In) (Type Integer) (Range 2 0 4)
            (Description "Slices of the 30 that drive the pre-cursor tap"))
        (post_slices (Usage In) (Type Integer) (Range 8 0 8)
            (Description "Slices of the 30 that drive the post-cursor tap"))
        (corner (Usage In) (Type String) (Format Corner "tt" "ss_hot" "ff_cold")
            (Description "Response corner for the typ, min and max IBIS columns"))
    )
)
