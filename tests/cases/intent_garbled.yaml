cell: egmull__c2_1

ports:
  - {name: A, kind: signal in}
  - {name: B, kind: signal in}
  - {name: Y, kind: signal out}
  - {name: VPWR, kind: supply}
  - {name: VGND, kind: ground}
  - {name: VPB, kind: supply}
  - {name: VNB, kind: ground}

specs:
  - name: c2_1_keeper_vmin
    text: Switches both ways against its keeper and holds both levels down to 450 mV
    measure: vmin_mv
    max: 450
    unit: mV
    testbench: margin_c2_1
    analysis: tran
    corners: [tt_025C_0v50, ss_n40C_0v50, sf_n40C_0v50, fs_125C_0v50]
    why: >-
      The library must work 10 % under its 0.5 V supply, so the lowest supply
      at which c2_1 both switches and holds must be at most 450 mV. A supply at
      which it switches but loses a held level is no working supply. The
      margin is a property of the 0.5 V supply, so the 1.8 V corner is left
      out.

  - name: c2_1_keeper_vmin_mismatch
    text: The same margin: in each of 30 mismatch samples
    measure: vmin_mv
    max: 450
    unit: mV
    testbench: margin_c2_1
    analysis: tran
    corners: [sf_n40C_0v50, fs_125C_0v50]
    samples: 30
    why: >-
      The skews put the n/p current ratio at its extremes, where a ratioed
      fight is hardest, so mismatch is most likely to cost the margin there.

  - name: c2_1_hold
    text: Holds each stored level within 10 % of its rail through 1 ms with the inputs apart
    measure: worst_droop_pct
    max: 10
    unit: "%"
    testbench: hold_c2_1
    analysis: tran
    corners: [tt_025C_0v50, ss_n40C_0v50, sf_n40C_0v50, fs_125C_0v50]
    why: >-
      A handshake may leave the inputs apart for any time, and only the keeper
      holds the state against leakage meanwhile. Holding is a property of the
      0.5 V supply, so the 1.8 V corner is left out.
