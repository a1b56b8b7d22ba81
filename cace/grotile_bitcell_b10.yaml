# CACE datasheet of grotile_bitcell_b10: characterisation, not a sign-off (see cace/README.md)
name: grotile_bitcell_b10
description: thick-oxide 6T bitcell, beta 1.0 (access and pull-down W 0.84 um, L 0.8 um)
PDK: sky130A
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  templates: cace/templates
  scripts: cace/scripts
  netlist: build/cace/netlist
  runs: build/cace/runs
  documentation: build/cace/doc

pins:
  BL:
    description: bitline, precharged to VDD
    type: signal
    direction: inout
  BLB:
    description: complement bitline, precharged to VDD
    type: signal
    direction: inout
  WL:
    description: wordline
    type: signal
    direction: input
  Q:
    description: storage node
    type: signal
    direction: inout
  QB:
    description: complement storage node
    type: signal
    direction: inout
  VDD:
    description: cell supply and n-well
    type: power
    direction: inout
  VSS:
    description: cell ground and p-well
    type: ground
    direction: inout

default_conditions:
  corner:
    display: Corner
    description: section of the kit's combined sky130.lib.spice (tt, ss, ff; _mm with mismatch)
    typical: tt
  temperature:
    display: Temperature
    unit: °C
    typical: 85
  vdd:
    display: VDD
    description: cell supply, wordline high level and bitline precharge
    unit: V
    typical: 3.3
  seed:
    display: Seed
    description: ngspice's random seed, one mismatch sample each
    typical: 1

parameters:
  typical:
    display: Typical point
    description: the five figures at tt, 85 degC and 3.3 V with nominal devices, where the datasheet is compared with signoff's cell bench
    spec:
      read_snm:
        display: Read SNM
        description: smaller lobe of the butterfly, wordline and both bitlines at VDD
        unit: mV
        minimum:
          value: 200
        typical:
          value: any
      hold_snm:
        display: Hold SNM
        description: smaller lobe of the butterfly at a 1.5 V supply, wordline low
        unit: mV
        minimum:
          value: 100
        typical:
          value: any
      write_margin:
        display: Write margin
        description: VDD minus the wordline voltage at which the cell flips, the worse side
        unit: mV
        minimum:
          value: 300
        typical:
          value: any
      leakage:
        display: Leakage
        description: current from VDD and both precharged bitlines, wordline low, the worse stored state
        unit: pA
        maximum:
          value: 200
        typical:
          value: any
      retention:
        display: Retention voltage
        description: lowest supply of the hold grid from which both stored states hold
        unit: mV
        maximum:
          value: 1000
        typical:
          value: any
    tool:
      ngspice:
        template: cell_bench.sch
        format: ascii
        suffix: .data
        variables: [read_snm, hold_snm, write_margin, leakage, retention]
        spiceinit_path: cace/spiceinit

  temperature:
    display: Corners and temperature
    description: the five figures over the three corners and four temperatures at 3.3 V, nominal devices (no limits, which hold at 85 degC only)
    spec:
      read_snm:
        display: Read SNM
        unit: mV
        minimum:
          value: any
        maximum:
          value: any
      hold_snm:
        display: Hold SNM
        unit: mV
        minimum:
          value: any
        maximum:
          value: any
      write_margin:
        display: Write margin
        unit: mV
        minimum:
          value: any
        maximum:
          value: any
      leakage:
        display: Leakage
        unit: pA
        minimum:
          value: any
        maximum:
          value: any
      retention:
        display: Retention voltage
        unit: mV
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: cell_bench.sch
        format: ascii
        suffix: .data
        variables: [read_snm, hold_snm, write_margin, leakage, retention]
        spiceinit_path: cace/spiceinit
    conditions:
      corner:
        enumerate: [tt, ss, ff]
      temperature:
        enumerate: [-40, 27, 85, 125]
    variables:
      read_snm:
        display: Read SNM
        unit: V
      hold_snm:
        display: Hold SNM
        unit: V
      write_margin:
        display: Write margin
        unit: V
      leakage:
        display: Leakage
        unit: A
      retention:
        display: Retention voltage
        unit: V
    plot:
      read_snm_temperature:
        type: xyplot
        xaxis: temperature
        yaxis: read_snm
        limits: false
      hold_snm_temperature:
        type: xyplot
        xaxis: temperature
        yaxis: hold_snm
        limits: false
      write_margin_temperature:
        type: xyplot
        xaxis: temperature
        yaxis: write_margin
        limits: false
      leakage_temperature:
        type: semilogy
        xaxis: temperature
        yaxis: leakage
        limits: false
      retention_temperature:
        type: xyplot
        xaxis: temperature
        yaxis: retention
        limits: false

  supply:
    display: Supply
    description: read SNM, write margin and leakage against VDD at tt and 85 degC, nominal devices (hold SNM and retention do not depend on it)
    spec:
      read_snm:
        display: Read SNM
        unit: mV
        minimum:
          value: any
        maximum:
          value: any
      write_margin:
        display: Write margin
        unit: mV
        minimum:
          value: any
        maximum:
          value: any
      leakage:
        display: Leakage
        unit: pA
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: cell_bench.sch
        format: ascii
        suffix: .data
        variables: [read_snm, null, write_margin, leakage, null]
        spiceinit_path: cace/spiceinit
    conditions:
      vdd:
        enumerate: [1.8, 2.4, 3.0, 3.3, 3.6]
    variables:
      read_snm:
        display: Read SNM
        unit: V
      write_margin:
        display: Write margin
        unit: V
      leakage:
        display: Leakage
        unit: A
    plot:
      read_snm_supply:
        type: xyplot
        xaxis: vdd
        yaxis: read_snm
        limits: false
      write_margin_supply:
        type: xyplot
        xaxis: vdd
        yaxis: write_margin
        limits: false
      leakage_supply:
        type: semilogy
        xaxis: vdd
        yaxis: leakage
        limits: false

  mismatch:
    display: Mismatch
    description: 40 mismatch samples (seeds 1 to 40) at tt, ss and ff, 85 degC and 3.3 V; each row's mean minus (maximum rows, plus) three sigma against the specification's limit
    spec:
      read_snm_3sigma:
        display: Read SNM, mean - 3 sigma
        unit: mV
        minimum:
          value: 200
      hold_snm_3sigma:
        display: Hold SNM, mean - 3 sigma
        unit: mV
        minimum:
          value: 100
      write_margin_3sigma:
        display: Write margin, mean - 3 sigma
        unit: mV
        minimum:
          value: 300
      leakage_3sigma:
        display: Leakage, mean + 3 sigma
        unit: pA
        maximum:
          value: 200
      retention_3sigma:
        display: Retention voltage, mean + 3 sigma
        unit: mV
        maximum:
          value: 1000
      read_snm:
        display: Read SNM, one sample
        unit: mV
        minimum:
          value: any
        maximum:
          value: any
      hold_snm:
        display: Hold SNM, one sample
        unit: mV
        minimum:
          value: any
        maximum:
          value: any
      write_margin:
        display: Write margin, one sample
        unit: mV
        minimum:
          value: any
        maximum:
          value: any
      leakage:
        display: Leakage, one sample
        unit: pA
        minimum:
          value: any
        maximum:
          value: any
      retention:
        display: Retention voltage, one sample
        unit: mV
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: cell_bench.sch
        format: ascii
        suffix: .data
        collate: seed
        variables: [read_snm, hold_snm, write_margin, leakage, retention]
        script: cell_statistics.py
        script_variables: [read_snm_3sigma, hold_snm_3sigma, write_margin_3sigma, leakage_3sigma, retention_3sigma]
        spiceinit_path: cace/spiceinit
    conditions:
      corner:
        enumerate: [tt_mm, ss_mm, ff_mm]
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40]
    variables:
      read_snm:
        display: Read SNM
        unit: V
      hold_snm:
        display: Hold SNM
        unit: V
      write_margin:
        display: Write margin
        unit: V
      leakage:
        display: Leakage
        unit: A
      retention:
        display: Retention voltage
        unit: V
    plot:
      read_snm_samples:
        type: histogram
        xaxis: read_snm
        limits: false
      hold_snm_samples:
        type: histogram
        xaxis: hold_snm
        limits: false
      write_margin_samples:
        type: histogram
        xaxis: write_margin
        limits: false
      leakage_samples:
        type: histogram
        xaxis: leakage
        limits: false
      retention_samples:
        type: histogram
        xaxis: retention
        limits: false
