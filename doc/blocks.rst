Blocks and their ports
======================

Every leaf block is an xschem schematic in ``cells/`` with its symbol beside it.
``make cells`` writes each one's SPICE subcircuit to ``build/cells/NAME.spice``.
The levels above the leaves are hand-written SPICE in ``netlist/``.
All logic levels are CMOS, 0 to VDD, and every subcircuit ends its port list with ``vdd vss``.

Leaf cells
----------

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - function
   * - ``inv1``, ``inv4``
     - ``a y vdd vss``
     - inverters, unit and four times unit
   * - ``nand2``, ``nor2``
     - ``a b y vdd vss``
     - two-input gates
   * - ``mux2``
     - ``a b s y vdd vss``
     - ``y = s ? b : a``, static
   * - ``dffr``
     - ``d clk rst q qb vdd vss``
     - rising-edge flip-flop, ``rst`` high clears ``q``
   * - ``dffs``
     - ``d clk set q qb vdd vss``
     - rising-edge flip-flop, ``set`` high sets ``q``
   * - ``tapgate``
     - ``tap en gclk_b vdd vss``
     - one tap of the mux: takes ``en`` on the rising edge of ``tap`` and again, through a second flop stage, on the next, holds it through a latch open while ``tap`` is low, ``gclk_b`` is the gated tap inverted
   * - ``tapload``
     - ``tap vdd vss``
     - the load of a disabled ``tapgate`` on its tap, for decks that need the taps' load but no mux (tap load note)
   * - ``dffq``
     - ``d clk q vdd vss``
     - lean rising-edge flip-flop without reset, for data
   * - ``dffrq``
     - ``d clk rst q vdd vss``
     - lean rising-edge flip-flop, ``rst`` high clears ``q``
   * - ``clkgate``
     - ``clk en gclk vdd vss``
     - latch-based clock gate, ``en`` is taken while ``clk`` is low
   * - ``padesd``
     - ``pad vdd vss``
     - kit ESD diodes and the estimated pad capacitance
   * - ``rterm``
     - ``pad en vdd vss``
     - 60 ohm res_generic_po termination to VDD, on while ``en`` is high
   * - ``vrefladder``
     - ``k[63] .. k[0] vdd vss``
     - res_high_po VREF ladder, its 64 taps as ports
   * - ``vrefdec``
     - ``c5 c4 c3 c2 c1 c0 k[63] .. k[0] vref vdd vss``
     - VREF decoder, connects tap ``k[code]`` to ``vref``; the data and the edge code each have one
   * - ``vreffilt``
     - ``in out vdd vss``
     - per-bit VREF filter, one for each sampler
   * - ``sampler``
     - ``in ref clk q qb vdd vss``
     - StrongARM sampler with its output latch, decides on the rising edge of ``clk``
   * - ``clkrx``
     - ``inp inn out vdd vss``
     - differential receiver for RCK
   * - ``ckbuf``
     - ``in out vdd vss``
     - clock buffer
   * - ``dlycell``
     - ``in out tap vctrl vbp vdd vss``
     - two current-starved inverters, tap buffer and dummy load
   * - ``dllbias``
     - ``vctrl vbp vdd vss``
     - pMOS starving bias taken from VCTRL
   * - ``bbpd``
     - ``d clk rst q vdd vss``
     - bang-bang detector flip-flop
   * - ``dllcp``
     - ``pd slow force_slow c3 c2 c1 c0 vctrl vdd vss``
     - charge pump with a 4-bit current DAC, slower while ``pd`` or ``force_slow`` is high, faster
       whenever ``slow`` is high
   * - ``dllcap``
     - ``vctrl vss``
     - MOS filter capacitor
   * - ``dllstart``
     - ``rst vctrl vdd vss``
     - start-up switch that pulls VCTRL to VDD
   * - ``predrv``
     - ``in out vdd vss``
     - pre-driver of one driver segment
   * - ``drvpd``
     - ``on5 on4 on3 on2 on1 on0 pad vdd vss``
     - six binary pull-down legs of the pseudo-open-drain driver, gates active high
   * - ``drvpu``
     - ``onb5 onb4 onb3 onb2 onb1 onb0 pad vdd vss``
     - six binary pull-up legs, gates active low

Levels above
------------

.. list-table::
   :header-rows: 1

   * - file
     - subcircuits
   * - ``netlist/dll.spice``
     - ``dll ckin rst force_slow c3 c2 c1 c0 pd pd3 vctrl vbp`` (master line, detectors, charge pump, filter, start-up)
   * - ``netlist/line15.spice``
     - ``line15 ckin vctrl vbp t0 .. t14`` (slaved front cell, 14 cells and the dummy)
   * - ``netlist/mux15.spice``
     - ``mux15 t0 .. t14 e0 .. e14 out``, the data and the edge tap mux, one-hot enables from the logic
   * - ``netlist/deser4.spice``
     - ``deser4 d sck ck250 rst q0 q1 q2 q3``, ``deser4e`` (edge sample retimed on the data clock, same ports)
   * - ``netlist/ckdiv.spice``
     - ``ckdiv ck1g rst ck250 ck125``
   * - ``netlist/tx.spice``
     - ``ser4 ck1g ck250 d0 d1 d2 d3 rst out``, ``drv din oe p5 .. p0 u5 .. u0 pad``, ``tx``
   * - ``netlist/vref.spice``
     - ``fradq_vref c5 .. c0 vref`` (ladder and one decoder, for the benches of one VREF), ``fradq_vref_pair c5 .. c0 e5 .. e0 vref vref_e`` (ladder, data decoder and edge decoder)
   * - ``build/channel/channel.spice``
     - ``chan3 an vn bn af vf bf ref`` (aggressor, victim, aggressor; near ends at the slice), ``chanck tn cn tf cf ref`` (RCK pair), written by ``channel/gen_channel.py``
   * - ``netlist/lane.spice``
     - ``fradq_rck`` (RCK pads, receiver, buffer), ``fradq_taps`` (padding cells and slaved line), ``fradq_clock`` (with the DLL and dividers), ``fradq_dq`` (DQ pad, termination, both VREFs with their filters, samplers), ``fradq_idle_drv``, and the two deck levels ``fradq_read`` and ``fradq_write``

Ports of the deck levels
------------------------

``fradq_read`` holds the whole read path and ``fradq_write`` the write path, each with its own RCK receiver and dividers.
Buses run from their top bit down, as in ``rx_data3 .. rx_data0``, except the one-hot enables ``rx_sel_d0 .. rx_sel_d14`` and ``rx_sel_e0 .. rx_sel_e14``.

.. list-table::
   :header-rows: 1

   * - group
     - ``fradq_read``
     - ``fradq_write``
     - domain
   * - pads
     - ``dq rck_t rck_c``
     - ``dq rck_t rck_c``
     - analog
   * - DLL
     - ``dll_rst dll_force_slow dll_cp_code3 .. 0`` in, ``dll_pd dll_pd3`` out
     -
     - CK125 in, RCK out
   * - resets
     - ``rst_n rx_rst`` in
     - ``rst_n rx_rst`` in
     - ``rst_n`` asynchronous, ``rx_rst`` CK250
   * - read
     - ``rx_sel_d0 .. 14 rx_sel_e0 .. 14 odt_en vref_code5 .. 0 vref_edge_code5 .. 0`` in, ``rx_data3 .. 0 rx_edge3 .. 0`` out
     -
     - CK250
   * - write
     -
     - ``tx_data3 .. 0 tx_oe drv_pd_code5 .. 0 drv_pu_code5 .. 0 vref_code5 .. 0`` in
     - CK250
   * - clocks
     - ``ck250 ck125`` out
     - ``ck1g ck250 ck125`` out
     - RCK/4, RCK/8
   * - supplies
     - ``vddrx vddtx vddq vss``
     - ``vddrx vddtx vddq vss``
     -

``rst_n`` is the controller's reset, the same net as the logic's ``rst_n``, and it holds both dividers through an inverter (``div_rst``) while low.
``rx_rst`` comes from the logic and holds the deserialisers and the serialiser, so the dividers and with them CK125 and CK250 run while the logic trains with ``rx_rst`` high.
