# r2r_dac8 CACE datasheet, written by lusgen.datasheet.write_yaml from r2r_dac8.limits.toml
# Run it with make datasheet, which writes the corner files under build/cace first and
# puts the extraction of signoff extract in build/cace/netlist/pex for cace -s pex.
# Row area (r2r_dac8.area_um2) is no CACE parameter. Its bounding box
# is read from the GDS with KLayout and given in doc/datasheet.md.
name: r2r_dac8
description: "8-bit R-2R DAC with thick-oxide switches, unbuffered output"
PDK: sky130A
cace_format: 5.2
paths:
  root: ".."
  schematic: xschem
  netlist: "build/cace/netlist"
  layout: "build/gds"
  templates: "cace/templates"
  scripts: "cace/scripts"
  runs: "build/cace/runs"
pins:
  D0:
    display: D0
    description: "data bit 0, 0 or VDD"
    type: digital
    direction: input
  D1:
    display: D1
    description: "data bit 1, 0 or VDD"
    type: digital
    direction: input
  D2:
    display: D2
    description: "data bit 2, 0 or VDD"
    type: digital
    direction: input
  D3:
    display: D3
    description: "data bit 3, 0 or VDD"
    type: digital
    direction: input
  D4:
    display: D4
    description: "data bit 4, 0 or VDD"
    type: digital
    direction: input
  D5:
    display: D5
    description: "data bit 5, 0 or VDD"
    type: digital
    direction: input
  D6:
    display: D6
    description: "data bit 6, 0 or VDD"
    type: digital
    direction: input
  D7:
    display: D7
    description: "data bit 7, 0 or VDD"
    type: digital
    direction: input
  VREFH:
    display: VREFH
    description: "upper reference"
    type: analog
    direction: input
  VREFL:
    display: VREFL
    description: "lower reference"
    type: analog
    direction: input
  OUT:
    display: OUT
    description: "ladder output, unbuffered"
    type: analog
    direction: output
  VDD:
    display: VDD
    description: "supply of the switch drivers"
    type: power
    direction: inout
  VSS:
    display: VSS
    description: ground
    type: ground
    direction: inout
default_conditions:
  corner:
    display: Corner
    description: "process, resistor and capacitor corner"
    typical: tt
  temperature:
    display: Temperature
    unit: "°C"
    typical: 27
  vdd:
    display: Supply
    description: "VDD and VREFH"
    unit: V
    typical: 3.3
parameters:
  dnl:
    display: DNL
    description: "largest |DNL| over all 255 code transitions, LSB = (V(255) - V(0))/255"
    spec:
      dnl_max_lsb:
        unit: LSB
        maximum:
          value: 0.5
    tool:
      ngspice:
        template: tb_linearity.sch
        format: ascii
        suffix: ".data"
        variables: [null, null]
        script: post.py
        script_variables: [dnl_max_lsb, dnl_worst_code]
        spiceinit_path: "cace/spiceinit"
        jobs: 1
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs, ss_rlow, ff_rhigh]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  inl:
    display: INL
    description: "largest |INL| against the end-point line"
    spec:
      inl_max_lsb:
        unit: LSB
        maximum:
          value: 0.5
    tool:
      ngspice:
        template: tb_linearity.sch
        format: ascii
        suffix: ".data"
        variables: [null, null]
        script: post.py
        script_variables: [inl_max_lsb, inl_worst_code]
        spiceinit_path: "cace/spiceinit"
        jobs: 1
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs, ss_rlow, ff_rhigh]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  monotonic:
    display: "Monotonic yield"
    description: "share of fixed-seed mismatch samples with every |DNL| < 1 LSB (38 of 40)"
    spec:
      monotonic_yield:
        unit: yield
        minimum:
          value: 0.95
    tool:
      ngspice:
        template: tb_linearity_mismatch.sch
        format: ascii
        suffix: ".data"
        variables: [null, null]
        script: post.py
        script_variables: [monotonic_yield, samples, dnl_max_lsb, worst_sample]
        spiceinit_path: "cace/spiceinit"
        jobs: 1
        collate: sample
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs, ss_rlow, ff_rhigh]
      sample:
        display: "mismatch seed"
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40]
  settling:
    display: "Settling time"
    description: "full-scale step, rising and falling, to within 0.5 LSB of the final value, 2 pF on OUT"
    spec:
      t_settle:
        unit: us
        maximum:
          value: 2.0
    tool:
      ngspice:
        template: tb_settling.sch
        format: ascii
        suffix: ".data"
        variables: [null, null]
        script: post.py
        script_variables: [t_settle, t_settle_rise, t_settle_fall]
        spiceinit_path: "cace/spiceinit"
        jobs: 1
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs, ss_rlow, ff_rhigh]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  vref_current:
    display: "VREFH current"
    description: "largest current drawn from VREFH over all 256 codes"
    spec:
      iref_max:
        unit: uA
        maximum:
          value: 100.0
    tool:
      ngspice:
        template: tb_linearity.sch
        format: ascii
        suffix: ".data"
        variables: [null, null]
        script: post.py
        script_variables: [iref_max, iref_worst_code]
        spiceinit_path: "cace/spiceinit"
        jobs: 1
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs, ss_rlow, ff_rhigh]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  gain_error:
    display: "Gain error"
    description: "|V(255) - V(0) - 255/256 (VREFH - VREFL)| in ideal LSB"
    spec:
      gain_error_lsb:
        unit: LSB
        maximum:
          value: 0.5
          fail: false
    tool:
      ngspice:
        template: tb_linearity.sch
        format: ascii
        suffix: ".data"
        variables: [null, null]
        script: post.py
        script_variables: [gain_error_lsb, gain_error_signed_lsb]
        spiceinit_path: "cace/spiceinit"
        jobs: 1
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs, ss_rlow, ff_rhigh]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  glitch:
    display: "Glitch energy"
    description: "mid-scale 127/128 transitions with simultaneous input edges, area of OUT outside the band between start and final value"
    spec:
      energy_nvs:
        unit: "nV*s"
        maximum:
          value: "any"
    tool:
      ngspice:
        template: tb_glitch.sch
        format: ascii
        suffix: ".data"
        variables: [null, null]
        script: post.py
        script_variables: [energy_nvs, energy_up_nvs, energy_down_nvs]
        spiceinit_path: "cace/spiceinit"
        jobs: 1
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs, ss_rlow, ff_rhigh]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  multiplier_gain_error:
    display: "Multiplier gain error"
    description: "largest |gain error| with VREFL at vdd/2 and VREFH swept above and below it (two-quadrant multiplier)"
    spec:
      gain_error_lsb:
        unit: LSB
        maximum:
          value: 0.5
          fail: false
    tool:
      ngspice:
        template: tb_multiplier.sch
        format: ascii
        suffix: ".data"
        variables: [null, null]
        script: post.py
        script_variables: [gain_error_lsb, gain_error_worst_vrefh_v, gain_error_signed_lsb]
        spiceinit_path: "cace/spiceinit"
        jobs: 1
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs, ss_rlow, ff_rhigh]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  inl_bsl:
    display: "INL, best straight line"
    description: "largest |INL| against the best straight line (minimax); reported beside the end-point figure"
    spec:
      inl_bsl_lsb:
        unit: LSB
        maximum:
          value: "any"
    tool:
      ngspice:
        template: tb_linearity.sch
        format: ascii
        suffix: ".data"
        variables: [null, null]
        script: post.py
        script_variables: [inl_bsl_lsb, inl_bsl_worst_code]
        spiceinit_path: "cace/spiceinit"
        jobs: 1
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs, ss_rlow, ff_rhigh]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  check_linearity_tt:
    display: "DNL and INL at tt, 27 C, 3.3 V"
    description: "comparison point with the sign-off, outside the rows' grid"
    spec:
      dnl_max_lsb:
        unit: LSB
        maximum:
          value: "any"
      inl_max_lsb:
        unit: LSB
        maximum:
          value: "any"
    tool:
      ngspice:
        template: tb_linearity.sch
        format: ascii
        suffix: ".data"
        variables: [null, null]
        script: post.py
        script_variables: [dnl_max_lsb, dnl_worst_code, inl_max_lsb, inl_worst_code]
        spiceinit_path: "cace/spiceinit"
        jobs: 1
    conditions:
      corner:
        enumerate: [tt]
      temperature:
        enumerate: [27]
      vdd:
        enumerate: [3.3]
  check_settling_tt:
    display: "Settling at tt, 27 C, 3.3 V"
    description: "comparison point with the sign-off, outside the rows' grid"
    spec:
      t_settle:
        unit: us
        maximum:
          value: "any"
    tool:
      ngspice:
        template: tb_settling.sch
        format: ascii
        suffix: ".data"
        variables: [null, null]
        script: post.py
        script_variables: [t_settle, t_settle_rise, t_settle_fall]
        spiceinit_path: "cace/spiceinit"
        jobs: 1
    conditions:
      corner:
        enumerate: [tt]
      temperature:
        enumerate: [27]
      vdd:
        enumerate: [3.3]
