Registers
=========

The register block sits on CK125 behind an APB-style port.
Registers are 32 bits wide at byte addresses, and ``pready`` is always 1, so every transfer completes in its access phase.
A write to a read-only or unmapped address answers ``pslverr`` = 1 and changes nothing.
A read of an unmapped address returns 0 with ``pslverr`` = 1.
An address that is not a multiple of four is unmapped, for reads and writes alike, so a misaligned access never reaches the register at the aligned address.
Bits not listed read 0 and ignore writes.

Map
---

.. list-table::
   :header-rows: 1

   * - address
     - name
     - access
     - reset value
   * - 0x00
     - CTRL
     - RW
     - 0x0000_0000
   * - 0x04
     - STATUS
     - RO
     - 0x0000_0000 while reset is held
   * - 0x08
     - DLL_CFG
     - RW
     - 0x1080_411F
   * - 0x0C
     - ZQ_CFG
     - RW
     - 0x0008_3414
   * - 0x10
     - CODES
     - RO
     - 0x2022_2200
   * - 0x14
     - TRAIN_CFG
     - RW
     - 0x2001_0438
   * - 0x18
     - TRAIN_TIME
     - RO
     - 0x0000_0000
   * - 0x20 + 4 b
     - TAP_b (b = 0 to 7)
     - RO
     - 0x0000_0059
   * - 0x40 + 4 b
     - PRBS_ERR_b
     - RO
     - 0x0000_0000
   * - 0x60 + 4 b
     - EYE_b
     - RO
     - 0x0000_0000

Fields
------

.. list-table::
   :header-rows: 1

   * - register
     - bits
     - field
     - reset
     - meaning
   * - CTRL
     - 0
     - ``train_start``
     - 0
     - write 1 to retrain from the DLL on; reads 0
   * - CTRL
     - 1
     - ``track_en``
     - 0
     - 0 static mode, 1 tracking mode
   * - CTRL
     - 2
     - ``prbs_en``
     - 0
     - the PRBS checker counts errors on read words
   * - CTRL
     - 3
     - ``prbs31``
     - 0
     - checker and generator polynomial, 0 PRBS7, 1 PRBS31
   * - CTRL
     - 4
     - ``prbs_clear``
     - 0
     - write 1 to clear every PRBS_ERR_b; reads 0
   * - CTRL
     - 5
     - ``prbs_gen``
     - 0
     - write words carry each bit's PRBS generator in place of ``wr_data``
   * - STATUS
     - 0
     - ``locked``
     - 0
     - DLL locked, tap-3 check passed, tracking code applied
   * - STATUS
     - 1
     - ``dll_fail``
     - 0
     - DLL time-out or tap-3 detector high after lock
   * - STATUS
     - 2
     - ``cal_fail``
     - 0
     - ZQ calibration failed, driver at its reset code
   * - STATUS
     - 3
     - ``train_fail``
     - 0
     - training stopped on a failure
   * - STATUS
     - 4
     - ``train_done``
     - 0
     - training finished, static or tracking mode running
   * - STATUS
     - 5
     - ``ref_fail``
     - 0
     - a bit's PRBS31 reference did not lock in the eye scan's lead-in, training stopped
   * - STATUS
     - 11:8
     - ``state``
     - 0
     - sequencer state (table below)
   * - DLL_CFG
     - 3:0
     - ``cp_acquire``
     - 15
     - pump code while the loop acquires
   * - DLL_CFG
     - 7:4
     - ``cp_track``
     - 1
     - pump code after lock
   * - DLL_CFG
     - 11:8
     - ``cp_slow``
     - 1
     - pump code while forced slow
   * - DLL_CFG
     - 15:12
     - ``lock_reversals``
     - 4
     - changes of the detector rise counter's top bit (eight rises each) needed in one window to declare lock
   * - DLL_CFG
     - 23:16
     - ``lock_window``
     - 128
     - length of the lock window, ``lock_window`` + 1 CK125 cycles; a steady dither of up to (``lock_window`` + 1) / ``lock_reversals`` RCK cycles ends acquisition (logic note, Lock detector)
   * - DLL_CFG
     - 31:24
     - ``dll_timeout``
     - 16
     - time-out of each DLL wait in units of 64 CK125 cycles (16 is 8.19 us)
   * - ZQ_CFG
     - 5:0
     - ``zq_low``
     - 20
     - lowest code accepted as a result
   * - ZQ_CFG
     - 13:8
     - ``zq_high``
     - 52
     - highest code accepted as a result
   * - ZQ_CFG
     - 23:16
     - ``zq_settle``
     - 8
     - CK125 cycles each code is held before the comparator is read, not counting the two of its synchroniser (0 counts as 1)
   * - CODES
     - 5:0
     - ``zq_result``
     - 0
     - code at which the comparator first read low (0 when calibration failed before a flip)
   * - CODES
     - 13:8
     - ``drv_pd_code``
     - 34
     - driver pull-down code
   * - CODES
     - 21:16
     - ``drv_pu_code``
     - 34
     - driver pull-up code
   * - CODES
     - 29:24
     - ``vref_code``
     - 32
     - VREF code in use
   * - TRAIN_CFG
     - 3:0
     - ``dead_band``
     - 8
     - an update moves only when early and late votes differ by more than this
   * - TRAIN_CFG
     - 7:4
     - ``hold_limit``
     - 3
     - updates spent held at a tap pair, with the votes pointing at the other tap, before the loop tries that tap (0 counts as 1)
   * - TRAIN_CFG
     - 11:8
     - ``scan_settle``
     - 4
     - CK125 cycles of the eye scan after each VREF code change before errors count
   * - TRAIN_CFG
     - 16:12
     - ``scan_words``
     - 16
     - words counted at each point of the eye scan (0 counts as 1)
   * - TRAIN_CFG
     - 29:24
     - ``vref_start``
     - 32
     - VREF code from reset until the eye scan
   * - TRAIN_TIME
     - 23:0
     - ``train_cycles``
     - 0
     - CK125 cycles of the last training, from its start to ``train_done`` or ``train_fail``
   * - TAP_b
     - 3:0
     - ``data_tap``
     - 9
     - data tap in use (the tap being left during a step)
   * - TAP_b
     - 7:4
     - ``edge_tap``
     - 5
     - edge mux tap in use
   * - TAP_b
     - 11:8
     - ``trained_tap``
     - 0
     - trained data tap
   * - TAP_b
     - 14:12
     - ``gearbox_offset``
     - 0
     - word alignment offset of the 4:8 gearbox, which is the bit's analog latency less 3 UI
   * - TAP_b
     - 19:16
     - ``scan_offset``
     - 0
     - chosen offset of the data tap from the edge-centred tap, signed
   * - PRBS_ERR_b
     - 23:0
     - ``errors``
     - 0
     - bit errors seen by the checker, saturating at 0xFF_FFFF
   * - EYE_b
     - 5:0
     - ``vref_low``
     - 0
     - lowest code of the error-free VREF range at the chosen offset
   * - EYE_b
     - 14:8
     - ``vref_width``
     - 0
     - width of that range in codes
   * - EYE_b
     - 22:16
     - ``opening``
     - 0
     - rank of the chosen offset, the smaller width of itself and its earlier neighbour

The edge sampler's VREF code, port ``vref_edge_code``, has no register of its own.
It follows ``CODES.vref_code`` until the eye scan, and from the scan on it holds the scan's middle code, which is ``TRAIN_CFG.vref_start`` (1 when that is 0).

Sequencer states
----------------

.. list-table::
   :header-rows: 1

   * - state
     - name
     - what runs
   * - 0
     - ``RESET``
     - reset held or just released
   * - 1
     - ``DLL_RESET``
     - ``dll_rst`` high, VCTRL pulled to VDD
   * - 2
     - ``DLL_SLOW``
     - forced slow until the detector reads early on 8 samples in a row
   * - 3
     - ``DLL_ACQUIRE``
     - loop closed with the acquisition code until lock
   * - 4
     - ``DLL_CHECK``
     - tracking code, tap-3 detector must read 0
   * - 5
     - ``ZQ``
     - ZQ calibration
   * - 6
     - ``RX_RELEASE``
     - deserialisers released at the reset taps
   * - 7
     - ``EDGE``
     - edge loop until it holds
   * - 8
     - ``MEAN``
     - edge loop running, edge-centred data tap averaged
   * - 9
     - ``MOVE``
     - eight-tap move when the mean lies outside 3 to 11
   * - 10
     - ``ALIGN``
     - word alignment on the alignment word
   * - 11
     - ``SCAN``
     - eye scan over offset and VREF code
   * - 12
     - ``FINISH``
     - steps to the trained taps
   * - 13
     - ``DONE``
     - static or tracking mode
   * - 14
     - ``FAIL``
     - training stopped, ``train_fail`` set
   * - 15
     - ``RETURN``
     - retrain requested, taps stepping back to the reset taps
