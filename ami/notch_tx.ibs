| generated at commit 04b3e99 with uncommitted changes by python3 -m ami.generate --from-runs, from earlier runs of
|   python3 -m ami.generate; do not edit
| from the transistor runs below (schematic, ASAP7 predictive models), kept reduced in build/ami_runs
| run tt calibration: build/ami_runs/tt/calibration, 2026-12-22, commit 04b3e99 with uncommitted changes
| run tt iv: build/ami_runs/tt/iv, 2026-12-22, commit 04b3e99 with uncommitted changes, 163 CPU s
| run tt capacitance: build/ami_runs/tt/capacitance, 2026-12-22, commit 04b3e99 with uncommitted changes, 84 CPU s
| run tt ramp: build/ami_runs/tt/ramp, 2026-12-22, commit 04b3e99 with uncommitted changes, 205 CPU s
| run tt reference: build/ami_runs/tt/reference, 2026-12-22, commit 04b3e99 with uncommitted changes, 398 CPU s
| run tt independent: build/ami_runs/tt/independent, 2026-12-22, commit 04b3e99 with uncommitted changes, 589 CPU s
| run ss_hot calibration: build/ami_runs/ss_hot/calibration, 2026-12-22, commit 04b3e99 with uncommitted changes
| run ss_hot iv: build/ami_runs/ss_hot/iv, 2026-12-22, commit 04b3e99 with uncommitted changes, 190 CPU s
| run ss_hot capacitance: build/ami_runs/ss_hot/capacitance, 2026-12-22, commit 04b3e99 with uncommitted changes, 81 CPU
|   s
| run ss_hot ramp: build/ami_runs/ss_hot/ramp, 2026-12-22, commit 04b3e99 with uncommitted changes, 193 CPU s
| run ss_hot reference: build/ami_runs/ss_hot/reference, 2026-12-22, commit 04b3e99 with uncommitted changes, 383 CPU s
| run ss_hot independent: build/ami_runs/ss_hot/independent, 2026-12-22, commit 04b3e99 with uncommitted changes, 573
|   CPU s
| run ff_cold calibration: build/ami_runs/ff_cold/calibration, 2026-12-22, commit 04b3e99 with uncommitted changes
| run ff_cold iv: build/ami_runs/ff_cold/iv, 2026-12-22, commit 04b3e99 with uncommitted changes, 161 CPU s
| run ff_cold capacitance: build/ami_runs/ff_cold/capacitance, 2026-12-22, commit 04b3e99 with uncommitted changes, 53
|   CPU s
| run ff_cold ramp: build/ami_runs/ff_cold/ramp, 2026-12-22, commit 04b3e99 with uncommitted changes, 209 CPU s
| run ff_cold reference: build/ami_runs/ff_cold/reference, 2026-12-22, commit 04b3e99 with uncommitted changes, 437 CPU
|   s
| run ff_cold independent: build/ami_runs/ff_cold/independent, 2026-12-22, commit 04b3e99 with uncommitted changes, 632
|   CPU s
| run channel: build/ami_runs/channel_ac, 2026-12-22, commit 04b3e99 with uncommitted changes, 51 CPU s
|
[IBIS Ver]      7.0
[File Name]     notch_tx.ibs
[File Rev]      1.0
[Source]        notch-relay transistor runs on ASAP7 predictive models (schematic, pre-layout)
[Notes]         The channel's pad and ESD capacitance are not part of this model.
                The I-V tables are taken at the pin, so they hold the pin inductor's series
                resistance, and [Package] holds its inductance and pad-side capacitance.

[Component]     notch_tx
[Manufacturer]  notch-relay
[Package]
| variable       typ          min          max
R_pkg                 0            0            0
L_pkg             200pH        200pH        200pH
C_pkg               4fF        3.2fF        4.8fF

[Pin]  signal_name  model_name
padp   padp         notch_tx
padn   padn         notch_tx
vdd    vdd          POWER
vss    vss          GND

[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
padp        padn     0.1V   0ns         NA          NA

[Model]         notch_tx
Model_type      Output
| variable       typ          min          max
C_comp          60.48fF      57.36fF      62.91fF

[Temperature Range]  25  105  0
[Voltage Range]      0.7V  0.665V  0.735V

[Pulldown]
|   voltage       I(typ)       I(min)       I(max)
    -0.7350     -18.59mA     -16.62mA     -21.32mA
    -0.7127     -17.91mA     -16.07mA     -20.48mA
    -0.6905     -17.24mA     -15.52mA     -19.64mA
    -0.6682     -16.56mA     -14.96mA     -18.79mA
    -0.6459     -15.89mA     -14.41mA     -17.96mA
    -0.6236     -15.22mA     -13.86mA     -17.12mA
    -0.6014     -14.55mA     -13.31mA     -16.29mA
    -0.5791     -13.88mA     -12.76mA     -15.47mA
    -0.5568     -13.21mA     -12.21mA     -14.65mA
    -0.5345     -12.55mA     -11.67mA     -13.83mA
    -0.5123     -11.89mA     -11.12mA     -13.02mA
    -0.4900     -11.24mA     -10.58mA     -12.23mA
    -0.4677      -10.6mA     -10.04mA     -11.44mA
    -0.4455     -9.959mA     -9.501mA     -10.67mA
    -0.4232     -9.332mA     -8.968mA     -9.909mA
    -0.4009     -8.717mA     -8.441mA     -9.172mA
    -0.3786     -8.117mA      -7.92mA     -8.461mA
    -0.3564     -7.536mA     -7.407mA     -7.783mA
    -0.3341     -6.977mA     -6.902mA     -7.144mA
    -0.3118     -6.443mA     -6.407mA     -6.551mA
    -0.2895     -5.936mA     -5.922mA     -6.004mA
    -0.2673     -5.451mA     -5.447mA     -5.498mA
    -0.2450     -4.982mA     -4.981mA     -5.018mA
    -0.2227     -4.521mA      -4.52mA     -4.553mA
    -0.2005     -4.066mA     -4.064mA     -4.093mA
    -0.1782     -3.612mA      -3.61mA     -3.637mA
    -0.1559      -3.16mA     -3.157mA     -3.181mA
    -0.1336     -2.708mA     -2.705mA     -2.727mA
    -0.1114     -2.256mA     -2.254mA     -2.272mA
    -0.0891     -1.805mA     -1.804mA     -1.817mA
    -0.0668     -1.353mA     -1.354mA     -1.363mA
    -0.0445     -902.2uA     -904.2uA     -908.6uA
    -0.0223     -451.3uA     -455.4uA     -454.4uA
     0.0000     -849.9nA     -7.309uA     -440.8nA
     0.0223      449.3uA      440.1uA      453.3uA
     0.0445      898.9uA      886.5uA      906.8uA
     0.0668      1.348mA      1.332mA       1.36mA
     0.0891      1.797mA      1.776mA      1.813mA
     0.1114      2.244mA       2.22mA      2.265mA
     0.1336      2.691mA      2.661mA      2.718mA
     0.1559      3.137mA      3.101mA      3.169mA
     0.1782      3.583mA       3.54mA       3.62mA
     0.2005      4.027mA      3.976mA      4.071mA
     0.2227       4.47mA       4.41mA      4.521mA
     0.2450      4.911mA      4.842mA       4.97mA
     0.2673      5.351mA      5.272mA      5.418mA
     0.2895       5.79mA      5.699mA      5.866mA
     0.3118      6.227mA      6.122mA      6.313mA
     0.3341      6.662mA      6.542mA      6.758mA
     0.3564      7.095mA      6.959mA      7.203mA
     0.3786      7.526mA      7.372mA      7.647mA
     0.4009      7.955mA       7.78mA       8.09mA
     0.4232      8.381mA      8.184mA      8.531mA
     0.4455      8.805mA      8.583mA      8.971mA
     0.4677      9.226mA      8.976mA       9.41mA
     0.4900      9.643mA      9.364mA      9.847mA
     0.5123      10.06mA      9.745mA      10.28mA
     0.5345      10.47mA      10.12mA      10.72mA
     0.5568      10.88mA      10.49mA      11.15mA
     0.5791      11.28mA      10.85mA      11.58mA
     0.6014      11.68mA       11.2mA      12.01mA
     0.6236      12.07mA      11.54mA      12.43mA
     0.6459      12.46mA      11.88mA      12.86mA
     0.6682      12.84mA      12.21mA      13.28mA
     0.6905      13.22mA      12.53mA      13.69mA
     0.7127       13.6mA      12.84mA      14.11mA
     0.7350      13.96mA      13.14mA      14.52mA
     0.7573      14.33mA      13.44mA      14.93mA
     0.7795      14.68mA      13.73mA      15.34mA
     0.8018      15.03mA      14.03mA      15.74mA
     0.8241      15.38mA      14.32mA      16.15mA
     0.8464      15.73mA      14.61mA      16.55mA
     0.8686      16.09mA       14.9mA      16.95mA
     0.8909      16.45mA      15.19mA      17.35mA
     0.9132      16.83mA      15.49mA      17.78mA
     0.9355      17.23mA      15.79mA      18.22mA
     0.9577      17.64mA      16.09mA       18.7mA
     0.9800      18.06mA      16.39mA      19.22mA
     1.0023      18.49mA      16.69mA      19.76mA
     1.0245      18.94mA      16.99mA      20.34mA
     1.0468      19.39mA       17.3mA      20.94mA
     1.0691      19.85mA       17.6mA      21.56mA
     1.0914      20.31mA       17.9mA       22.2mA
     1.1136      20.78mA       18.2mA      22.85mA
     1.1359      21.25mA      18.51mA      23.51mA
     1.1582      21.73mA      18.81mA      24.18mA
     1.1805       22.2mA      19.11mA      24.86mA
     1.2027      22.68mA      19.42mA      25.55mA
     1.2250      23.16mA      19.73mA      26.24mA
     1.2473      23.65mA      20.04mA      26.94mA
     1.2695      24.13mA      20.35mA      27.64mA
     1.2918      24.61mA      20.68mA      28.34mA
     1.3141       25.1mA      21.01mA      29.05mA
     1.3364      25.58mA      21.36mA      29.76mA
     1.3586      26.07mA      21.71mA      30.47mA
     1.3809      26.55mA      22.07mA      31.19mA
     1.4032      27.04mA      22.44mA       31.9mA
     1.4255      27.53mA      22.81mA      32.62mA
     1.4477      28.02mA      23.18mA      33.34mA
     1.4700      28.51mA      23.56mA      34.06mA

[Pullup]
|   voltage       I(typ)       I(min)       I(max)
    -0.7350      19.45mA      16.95mA       22.8mA
    -0.7127      18.78mA      16.41mA      21.95mA
    -0.6905      18.11mA      15.87mA      21.11mA
    -0.6682      17.44mA      15.33mA      20.27mA
    -0.6459      16.77mA      14.79mA      19.43mA
    -0.6236       16.1mA      14.25mA      18.59mA
    -0.6014      15.43mA      13.71mA      17.76mA
    -0.5791      14.77mA      13.16mA      16.93mA
    -0.5568      14.11mA      12.62mA       16.1mA
    -0.5345      13.44mA      12.08mA      15.28mA
    -0.5123      12.79mA      11.54mA      14.47mA
    -0.4900      12.13mA         11mA      13.66mA
    -0.4677      11.48mA      10.47mA      12.85mA
    -0.4455      10.83mA       9.93mA      12.06mA
    -0.4232      10.19mA      9.395mA      11.27mA
    -0.4009      9.548mA      8.862mA      10.49mA
    -0.3786      8.916mA      8.331mA      9.723mA
    -0.3564       8.29mA      7.802mA      8.968mA
    -0.3341      7.672mA      7.276mA      8.228mA
    -0.3118      7.063mA      6.754mA      7.505mA
    -0.2895      6.465mA      6.234mA      6.802mA
    -0.2673      5.879mA      5.719mA      6.123mA
    -0.2450      5.308mA      5.209mA      5.474mA
    -0.2227      4.753mA      4.704mA      4.857mA
    -0.2005      4.216mA      4.205mA      4.275mA
    -0.1782        3.7mA      3.712mA       3.73mA
    -0.1559      3.204mA      3.226mA       3.22mA
    -0.1336      2.725mA      2.748mA      2.736mA
    -0.1114      2.259mA      2.277mA      2.269mA
    -0.0891      1.801mA      1.813mA      1.811mA
    -0.0668      1.348mA      1.354mA      1.357mA
    -0.0445      897.8uA      899.6uA      903.7uA
    -0.0223      448.5uA      448.6uA      451.6uA
     0.0000      7.582nA      113.8nA     -17.35nA
     0.0223     -447.9uA     -446.9uA     -451.3uA
     0.0445     -895.3uA     -892.4uA     -902.3uA
     0.0668     -1.342mA     -1.337mA     -1.353mA
     0.0891     -1.788mA     -1.779mA     -1.803mA
     0.1114     -2.234mA     -2.221mA     -2.253mA
     0.1336     -2.679mA     -2.662mA     -2.703mA
     0.1559     -3.123mA       -3.1mA     -3.152mA
     0.1782     -3.566mA     -3.538mA     -3.601mA
     0.2005     -4.009mA     -3.974mA     -4.049mA
     0.2227      -4.45mA     -4.408mA     -4.497mA
     0.2450      -4.89mA      -4.84mA     -4.944mA
     0.2673      -5.33mA      -5.27mA     -5.391mA
     0.2895     -5.768mA     -5.697mA     -5.836mA
     0.3118     -6.204mA     -6.123mA     -6.282mA
     0.3341      -6.64mA     -6.546mA     -6.726mA
     0.3564     -7.074mA     -6.966mA      -7.17mA
     0.3786     -7.506mA     -7.383mA     -7.613mA
     0.4009     -7.937mA     -7.798mA     -8.054mA
     0.4232     -8.365mA     -8.209mA     -8.495mA
     0.4455     -8.792mA     -8.616mA     -8.936mA
     0.4677     -9.217mA      -9.02mA     -9.375mA
     0.4900      -9.64mA     -9.421mA     -9.812mA
     0.5123     -10.06mA     -9.817mA     -10.25mA
     0.5345     -10.48mA     -10.21mA     -10.68mA
     0.5568      -10.9mA      -10.6mA     -11.12mA
     0.5791     -11.31mA     -10.98mA     -11.55mA
     0.6014     -11.72mA     -11.36mA     -11.98mA
     0.6236     -12.13mA     -11.73mA     -12.41mA
     0.6459     -12.53mA      -12.1mA     -12.84mA
     0.6682     -12.93mA     -12.47mA     -13.27mA
     0.6905     -13.33mA     -12.82mA      -13.7mA
     0.7127     -13.73mA     -13.18mA     -14.12mA
     0.7350     -14.12mA     -13.53mA     -14.54mA
     0.7573     -14.51mA     -13.87mA     -14.96mA
     0.7795      -14.9mA     -14.21mA     -15.38mA
     0.8018     -15.28mA     -14.54mA      -15.8mA
     0.8241     -15.66mA     -14.87mA     -16.21mA
     0.8464     -16.03mA      -15.2mA     -16.63mA
     0.8686     -16.41mA     -15.52mA     -17.04mA
     0.8909     -16.77mA     -15.84mA     -17.44mA
     0.9132     -17.14mA     -16.15mA     -17.85mA
     0.9355     -17.51mA     -16.47mA     -18.26mA
     0.9577     -17.87mA     -16.79mA     -18.66mA
     0.9800     -18.24mA     -17.11mA     -19.07mA
     1.0023     -18.62mA     -17.44mA     -19.48mA
     1.0245     -19.02mA     -17.78mA     -19.91mA
     1.0468     -19.44mA     -18.12mA     -20.36mA
     1.0691     -19.88mA     -18.47mA     -20.85mA
     1.0914     -20.34mA     -18.82mA     -21.39mA
     1.1136     -20.82mA     -19.17mA     -21.97mA
     1.1359     -21.31mA     -19.52mA     -22.58mA
     1.1582     -21.82mA     -19.88mA     -23.23mA
     1.1805     -22.33mA     -20.23mA      -23.9mA
     1.2027     -22.85mA     -20.59mA     -24.59mA
     1.2250     -23.37mA     -20.95mA     -25.29mA
     1.2473      -23.9mA      -21.3mA        -26mA
     1.2695     -24.43mA     -21.65mA     -26.72mA
     1.2918     -24.96mA     -22.01mA     -27.45mA
     1.3141      -25.5mA     -22.36mA     -28.18mA
     1.3364     -26.03mA     -22.71mA     -28.92mA
     1.3586     -26.56mA     -23.06mA     -29.66mA
     1.3809      -27.1mA      -23.4mA      -30.4mA
     1.4032     -27.63mA     -23.75mA     -31.15mA
     1.4255     -28.16mA     -24.09mA      -31.9mA
     1.4477      -28.7mA     -24.43mA     -32.64mA
     1.4700     -29.23mA     -24.77mA     -33.39mA

[Ramp]
| variable       typ                min                max
dV/dt_r         0.2158/2.733p      0.2047/3.608p      0.2267/2.401p
dV/dt_f         0.2161/3.349p      0.2048/4.946p      0.2272/2.803p
R_load = 50

[Algorithmic Model]
Executable  Linux_gcc_64  notch_tx.so  notch_tx.ami
[End Algorithmic Model]

[End]
