.. written by python -m spotbiaslib.study.discharge all (make discharge-study)
.. from the cells of build/signoff/stages.sim.cold_pos/spec/cold_pos/tt/cells.spice

.. list-table:: Discharge study, network at schematic level on the extracted cells
   :header-rows: 1

   * - Case
     - Corner
     - Settled, largest pair (V)
     - Settled, largest forward bias (V)
     - Largest pair (V)
     - Largest forward bias (V)
     - Residual (V)
     - VOUT within 50 mV after (us)
     - VOUT at the end (V)
     - Settle from the VPOL edge (us)
   * - from_pos
     - tt
     - 1.7655
     - 0.0872
     - 1.7859
     - 0.2747
     - 0.0001
     - 11.78
     - -
     - -
   * - from_pos_loaded
     - tt
     - 1.7353
     - 0.0831
     - 1.8294
     - 0.2848
     - 0.0054
     - 11.76
     - -
     - -
   * - from_neg
     - tt
     - 1.7046
     - 0.0462
     - 1.6982
     - 0.2430
     - 0.0005
     - 16.37
     - -
     - -
   * - from_neg_loaded
     - tt
     - 1.6702
     - 0.0540
     - 1.7017
     - 0.2588
     - 0.0050
     - 13.99
     - -
     - -
   * - flip_to_neg
     - tt
     - 1.7655
     - 0.0877
     - 1.8141
     - 0.3737
     - -
     - -
     - -1.6643
     - 299.02
   * - flip_to_pos
     - tt
     - 1.7045
     - 0.0460
     - 1.7740
     - 0.3898
     - -
     - -
     - 3.3351
     - 305.05
   * - from_pos
     - ss_cold
     - 1.7858
     - 0.0745
     - 1.8284
     - 0.2636
     - 0.0002
     - 16.20
     - -
     - -
   * - from_pos_loaded
     - ss_cold
     - 1.7536
     - 0.0693
     - 1.7650
     - 0.2566
     - 0.0076
     - 14.57
     - -
     - -
   * - from_neg
     - ss_cold
     - 1.7303
     - 0.0293
     - 1.7411
     - 0.2322
     - 0.0004
     - 16.31
     - -
     - -
   * - from_neg_loaded
     - ss_cold
     - 1.6929
     - 0.0424
     - 1.7426
     - 0.2533
     - 0.0082
     - 15.05
     - -
     - -
   * - flip_to_neg
     - ss_cold
     - 1.7856
     - 0.0738
     - 2.1427
     - 0.3860
     - -
     - -
     - -1.6968
     - 338.01
   * - flip_to_pos
     - ss_cold
     - 1.7304
     - 0.0294
     - 1.9064
     - 0.4026
     - -
     - -
     - 3.3627
     - 358.04
   * - from_pos
     - ff_hot
     - 1.7283
     - 0.1421
     - 1.7705
     - 0.2703
     - 0.0003
     - 12.30
     - -
     - -
   * - from_pos_loaded
     - ff_hot
     - 1.6990
     - 0.1413
     - 1.7465
     - 0.2689
     - 0.0035
     - 11.96
     - -
     - -
   * - from_neg
     - ff_hot
     - 1.6306
     - 0.1271
     - 1.6191
     - 0.3899
     - 0.0007
     - 12.25
     - -
     - -
   * - from_neg_loaded
     - ff_hot
     - 1.5967
     - 0.1273
     - 1.6348
     - 0.3875
     - 0.0024
     - 11.86
     - -
     - -
   * - flip_to_neg
     - ff_hot
     - 1.7259
     - 0.1424
     - 1.8699
     - 0.3149
     - -
     - -
     - -1.5572
     - 287.01
   * - flip_to_pos
     - ff_hot
     - 1.6306
     - 0.1271
     - 1.7127
     - 0.3744
     - -
     - -
     - 3.1621
     - 287.53
