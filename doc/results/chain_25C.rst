Clock chains at 25 C
====================

These figures were made with straight-ramp inputs and a clock source of fixed swing. The release with
the driver shape, which replaces them, is reported in ``doc/results/shaped_release_25C.rst``.

These figures come from ``make chains SET=release`` on 2026-12-20 on an 8-core machine of the
project's kind, run on the libraries of the release set at 25 C (``doc/results/release_25C.rst``), and
from ``lojit pathcheck`` on its twelve chain folders, which was run again on its own after the
inversion fix of commit 8bf4034 (the first pass paired the edges of the even-count inverting chains
wrongly). The code of both is that of commit 8bf4034.

Each chain has six stages, 20 fF of wire a stage and 60 ps clock edges at 800 MHz. Six mux2_1 stages
swallow a phase at 800 MHz, so their chains run at 400 MHz (hd) and 333 MHz (hdll). nand2_2 passes the
clock through A with B tied to 1, and mux2_1 through A0 with A1 tied to 1 and S to 0, the states in
which the written arcs were measured.

Gates
-----

Every chain passes the timed-path gate (10%) at every supply, with OpenSTA 0.2 to 8.7% below the
transient. The DC jitter gate (10% of the transient figure or 2 ps) is missed by four chains, all of
inverting cells, at every amplitude: hd clkinv_4 (13.0 to 15.0% low), hd nand2_2 (11.6 to 13.8%), hdll
clkinv_4 (14.8 to 17.5%) and the rising edge of hdll nand2_2 (12.1%). They are left out of the budget
and stand on ``signoff/pending`` by name. Their path delays are also the furthest below the transient,
and further at VDD − a than at VDD + a, which is what makes the jitter read low.
``tools/stage_delays.py`` on hd and hdll clkinv_4, hd nand2_2 and hd clkbuf_8 at 1.80 V shows where.
The first stage, driven by the clock source's straight ramp, reads within 3.2 ps of ngspice, and every
later stage, driven by its neighbour's real edge, reads 3.9 to 15.1 ps fast (design review row B-6).
Our tables are measured with straight ramps, so the real edge shape is the likely cause. The other
eight chains pass, with OpenSTA's jitter between 8.7% below and 0.2% above the transient figure.

.. list-table:: The DC jitter budget at a = 0.10 V (``chain_jitter.sdc``)
   :header-rows: 1

   * - chain
     - clock
     - set by
     - hd
     - hdll
   * - clkbuf_2
     - 800 MHz
     - rising input
     - 224.88 ps
     - 285.28 ps
   * - clkbuf_8
     - 800 MHz
     - falling input
     - 171.55 ps
     - 222.35 ps
   * - buf_4
     - 800 MHz
     - falling input
     - 199.54 ps
     - 256.18 ps
   * - mux2_1
     - 400 MHz (hd), 333 MHz (hdll)
     - falling input
     - 572.28 ps
     - 666.82 ps
   * - clkinv_4
     - 800 MHz
     - falling input
     - left out (77.84 ps)
     - left out (90.99 ps)
   * - nand2_2
     - 800 MHz
     - falling input
     - left out (165.46 ps)
     - left out (199.47 ps)

Every figure holds at 25 C only, the one temperature characterised so far.

Per chain
---------

The table below is printed by ``tools/chain_report.py`` from the ``sta.json``, ``chain.json`` and
``pathcheck.json`` of each chain folder. Delays are OpenSTA's path delays from ``clk_in`` to
``clk_out``; the transient column is the DC jitter of the two ngspice transients; the path errors are
OpenSTA against the transient at VDD − a and VDD + a.

.. csv-table::
   :header: "chain", "MHz", "a (V)", "input edge", "Vmin (ns)", "VDD (ns)", "Vmax (ns)", "DC jitter (ps)", "transient (ps)", "jitter error (ps)", "path error at Vmin / Vmax (%)", "gates"

   "hd clkbuf_2", "800", "0.02", "rise", "1.1242", "1.1017", "1.0806", "43.62", "47.77", "-4.15", "-2.79 / -2.54", "pass"
   "hd clkbuf_2", "800", "0.02", "fall", "1.0563", "1.0377", "1.0199", "36.39", "39.76", "-3.36", "-3.92 / -3.75", "pass"
   "hd clkbuf_2", "800", "0.04", "rise", "1.1480", "1.1017", "1.0605", "87.45", "95.75", "-8.30", "-2.92 / -2.41", "pass"
   "hd clkbuf_2", "800", "0.04", "fall", "1.0760", "1.0377", "1.0031", "72.91", "79.65", "-6.74", "-4.00 / -3.66", "pass"
   "hd clkbuf_2", "800", "0.06", "rise", "1.1733", "1.1017", "1.0410", "132.25", "144.14", "-11.89", "-3.04 / -2.34", "pass"
   "hd clkbuf_2", "800", "0.06", "fall", "1.0967", "1.0377", "0.9870", "109.70", "119.82", "-10.12", "-4.09 / -3.58", "pass"
   "hd clkbuf_2", "800", "0.08", "rise", "1.2002", "1.1017", "1.0220", "178.16", "193.15", "-14.99", "-3.16 / -2.31", "pass"
   "hd clkbuf_2", "800", "0.08", "fall", "1.1186", "1.0377", "0.9717", "146.91", "160.40", "-13.50", "-4.17 / -3.50", "pass"
   "hd clkbuf_2", "800", "0.10", "rise", "1.2289", "1.1017", "1.0040", "224.88", "243.02", "-18.14", "-3.28 / -2.30", "pass"
   "hd clkbuf_2", "800", "0.10", "fall", "1.1418", "1.0377", "0.9571", "184.66", "201.54", "-16.88", "-4.25 / -3.41", "pass"
   "hd clkbuf_8", "800", "0.02", "rise", "0.7658", "0.7518", "0.7385", "27.31", "29.01", "-1.70", "-3.90 / -3.83", "pass"
   "hd clkbuf_8", "800", "0.02", "fall", "0.8947", "0.8773", "0.8609", "33.74", "34.79", "-1.06", "-1.41 / -1.35", "pass"
   "hd clkbuf_8", "800", "0.04", "rise", "0.7805", "0.7518", "0.7258", "54.71", "58.13", "-3.41", "-3.94 / -3.79", "pass"
   "hd clkbuf_8", "800", "0.04", "fall", "0.9130", "0.8773", "0.8454", "67.61", "69.73", "-2.12", "-1.45 / -1.32", "pass"
   "hd clkbuf_8", "800", "0.06", "rise", "0.7961", "0.7518", "0.7138", "82.32", "87.46", "-5.14", "-3.98 / -3.76", "pass"
   "hd clkbuf_8", "800", "0.06", "fall", "0.9325", "0.8773", "0.8307", "101.78", "104.96", "-3.18", "-1.48 / -1.28", "pass"
   "hd clkbuf_8", "800", "0.08", "rise", "0.8125", "0.7518", "0.7023", "110.23", "117.11", "-6.88", "-4.02 / -3.73", "pass"
   "hd clkbuf_8", "800", "0.08", "fall", "0.9531", "0.8773", "0.8168", "136.37", "140.63", "-4.26", "-1.51 / -1.25", "pass"
   "hd clkbuf_8", "800", "0.10", "rise", "0.8299", "0.7518", "0.6913", "138.57", "147.20", "-8.62", "-4.06 / -3.69", "pass"
   "hd clkbuf_8", "800", "0.10", "fall", "0.9751", "0.8773", "0.8036", "171.55", "176.89", "-5.34", "-1.54 / -1.22", "pass"
   "hd clkinv_4", "800", "0.02", "rise", "0.4480", "0.4404", "0.4331", "14.86", "17.45", "-2.59", "-5.70 / -5.36", "miss"
   "hd clkinv_4", "800", "0.02", "fall", "0.4470", "0.4392", "0.4317", "15.34", "17.62", "-2.28", "-6.09 / -5.82", "miss"
   "hd clkinv_4", "800", "0.04", "rise", "0.4560", "0.4404", "0.4262", "29.76", "34.97", "-5.21", "-5.89 / -5.19", "miss"
   "hd clkinv_4", "800", "0.04", "fall", "0.4553", "0.4392", "0.4246", "30.73", "35.31", "-4.59", "-6.22 / -5.69", "miss"
   "hd clkinv_4", "800", "0.06", "rise", "0.4644", "0.4404", "0.4196", "44.76", "52.62", "-7.86", "-6.08 / -5.02", "miss"
   "hd clkinv_4", "800", "0.06", "fall", "0.4641", "0.4392", "0.4178", "46.23", "53.14", "-6.91", "-6.37 / -5.57", "miss"
   "hd clkinv_4", "800", "0.08", "rise", "0.4733", "0.4404", "0.4134", "59.92", "70.46", "-10.54", "-6.27 / -4.86", "miss"
   "hd clkinv_4", "800", "0.08", "fall", "0.4733", "0.4392", "0.4114", "61.90", "71.18", "-9.27", "-6.51 / -5.45", "miss"
   "hd clkinv_4", "800", "0.10", "rise", "0.4827", "0.4404", "0.4074", "75.32", "88.56", "-13.24", "-6.46 / -4.70", "miss"
   "hd clkinv_4", "800", "0.10", "fall", "0.4832", "0.4392", "0.4053", "77.84", "89.49", "-11.66", "-6.66 / -5.33", "miss"
   "hd buf_4", "800", "0.02", "rise", "0.8377", "0.8214", "0.8059", "31.75", "33.98", "-2.23", "-4.48 / -4.40", "pass"
   "hd buf_4", "800", "0.02", "fall", "1.0078", "0.9877", "0.9686", "39.24", "40.41", "-1.17", "-1.61 / -1.56", "pass"
   "hd buf_4", "800", "0.04", "rise", "0.8549", "0.8214", "0.7913", "63.63", "68.09", "-4.46", "-4.52 / -4.36", "pass"
   "hd buf_4", "800", "0.04", "fall", "1.0292", "0.9877", "0.9506", "78.64", "80.99", "-2.35", "-1.64 / -1.53", "pass"
   "hd buf_4", "800", "0.06", "rise", "0.8731", "0.8214", "0.7774", "95.75", "102.48", "-6.73", "-4.57 / -4.32", "pass"
   "hd buf_4", "800", "0.06", "fall", "1.0518", "0.9877", "0.9335", "118.38", "121.91", "-3.53", "-1.66 / -1.51", "pass"
   "hd buf_4", "800", "0.08", "rise", "0.8924", "0.8214", "0.7642", "128.25", "137.28", "-9.03", "-4.62 / -4.28", "pass"
   "hd buf_4", "800", "0.08", "fall", "1.0759", "0.9877", "0.9172", "158.62", "163.35", "-4.72", "-1.69 / -1.48", "pass"
   "hd buf_4", "800", "0.10", "rise", "0.9129", "0.8214", "0.7516", "161.26", "172.65", "-11.39", "-4.67 / -4.24", "pass"
   "hd buf_4", "800", "0.10", "fall", "1.1014", "0.9877", "0.9019", "199.54", "205.48", "-5.94", "-1.72 / -1.45", "pass"
   "hd nand2_2", "800", "0.02", "rise", "0.8259", "0.8097", "0.7944", "31.57", "36.64", "-5.07", "-7.42 / -7.14", "miss"
   "hd nand2_2", "800", "0.02", "fall", "0.8397", "0.8230", "0.8071", "32.55", "36.87", "-4.32", "-6.63 / -6.41", "miss"
   "hd nand2_2", "800", "0.04", "rise", "0.8430", "0.8097", "0.7798", "63.27", "73.41", "-10.15", "-7.56 / -7.01", "miss"
   "hd nand2_2", "800", "0.04", "fall", "0.8574", "0.8230", "0.7921", "65.24", "73.89", "-8.65", "-6.73 / -6.30", "miss"
   "hd nand2_2", "800", "0.06", "rise", "0.8612", "0.8097", "0.7659", "95.21", "110.48", "-15.27", "-7.70 / -6.87", "miss"
   "hd nand2_2", "800", "0.06", "fall", "0.8761", "0.8230", "0.7779", "98.19", "111.17", "-12.98", "-6.84 / -6.19", "miss"
   "hd nand2_2", "800", "0.08", "rise", "0.8803", "0.8097", "0.7528", "127.53", "147.99", "-20.45", "-7.84 / -6.74", "miss"
   "hd nand2_2", "800", "0.08", "fall", "0.8960", "0.8230", "0.7644", "131.55", "148.86", "-17.31", "-6.94 / -6.08", "miss"
   "hd nand2_2", "800", "0.10", "rise", "0.9007", "0.8097", "0.7403", "160.37", "186.08", "-25.71", "-7.98 / -6.61", "miss"
   "hd nand2_2", "800", "0.10", "fall", "0.9170", "0.8230", "0.7516", "165.46", "187.09", "-21.62", "-7.03 / -5.97", "miss"
   "hd mux2_1", "400", "0.02", "rise", "1.9754", "1.9309", "1.8890", "86.46", "87.84", "-1.38", "-1.86 / -1.88", "pass"
   "hd mux2_1", "400", "0.02", "fall", "2.6170", "2.5592", "2.5044", "112.57", "112.50", "+0.07", "-0.59 / -0.62", "pass"
   "hd mux2_1", "400", "0.04", "rise", "2.0226", "1.9309", "1.8493", "173.30", "176.07", "-2.77", "-1.85 / -1.88", "pass"
   "hd mux2_1", "400", "0.04", "fall", "2.6783", "2.5592", "2.4527", "225.61", "225.55", "+0.06", "-0.58 / -0.63", "pass"
   "hd mux2_1", "400", "0.06", "rise", "2.0727", "1.9309", "1.8118", "260.91", "265.08", "-4.17", "-1.84 / -1.88", "pass"
   "hd mux2_1", "400", "0.06", "fall", "2.7432", "2.5592", "2.4036", "339.58", "339.60", "-0.02", "-0.56 / -0.64", "pass"
   "hd mux2_1", "400", "0.08", "rise", "2.1260", "1.9309", "1.7763", "349.68", "355.27", "-5.59", "-1.83 / -1.88", "pass"
   "hd mux2_1", "400", "0.08", "fall", "2.8121", "2.5592", "2.3571", "454.97", "454.58", "+0.38", "-0.54 / -0.66", "pass"
   "hd mux2_1", "400", "0.10", "rise", "2.1827", "1.9309", "1.7427", "440.01", "447.02", "-7.01", "-1.82 / -1.88", "pass"
   "hd mux2_1", "400", "0.10", "fall", "2.8853", "2.5592", "2.3130", "572.28", "571.06", "+1.22", "-0.49 / -0.67", "pass"
   "hdll clkbuf_2", "800", "0.02", "rise", "1.2350", "1.2062", "1.1790", "55.97", "58.40", "-2.43", "-3.32 / -3.28", "pass"
   "hdll clkbuf_2", "800", "0.02", "fall", "1.1583", "1.1362", "1.1152", "43.02", "46.66", "-3.64", "-4.43 / -4.30", "pass"
   "hdll clkbuf_2", "800", "0.04", "rise", "1.2657", "1.2062", "1.1535", "112.21", "117.08", "-4.86", "-3.33 / -3.25", "pass"
   "hdll clkbuf_2", "800", "0.04", "fall", "1.1816", "1.1362", "1.0954", "86.21", "93.47", "-7.26", "-4.49 / -4.22", "pass"
   "hdll clkbuf_2", "800", "0.06", "rise", "1.2983", "1.2062", "1.1293", "168.99", "176.28", "-7.30", "-3.34 / -3.22", "pass"
   "hdll clkbuf_2", "800", "0.06", "fall", "1.2062", "1.1362", "1.0765", "129.74", "140.59", "-10.85", "-4.55 / -4.15", "pass"
   "hdll clkbuf_2", "800", "0.08", "rise", "1.3331", "1.2062", "1.1066", "226.58", "236.31", "-9.73", "-3.35 / -3.19", "pass"
   "hdll clkbuf_2", "800", "0.08", "fall", "1.2324", "1.1362", "1.0586", "173.82", "188.16", "-14.34", "-4.59 / -4.07", "pass"
   "hdll clkbuf_2", "800", "0.10", "rise", "1.3703", "1.2062", "1.0850", "285.28", "297.45", "-12.17", "-3.35 / -3.15", "pass"
   "hdll clkbuf_2", "800", "0.10", "fall", "1.2602", "1.1362", "1.0415", "218.67", "236.32", "-17.65", "-4.62 / -4.00", "pass"
   "hdll clkbuf_8", "800", "0.02", "rise", "0.8554", "0.8386", "0.8227", "32.73", "34.61", "-1.87", "-4.21 / -4.16", "pass"
   "hdll clkbuf_8", "800", "0.02", "fall", "1.0240", "1.0015", "0.9803", "43.68", "44.92", "-1.24", "-1.89 / -1.86", "pass"
   "hdll clkbuf_8", "800", "0.04", "rise", "0.8731", "0.8386", "0.8075", "65.59", "69.35", "-3.76", "-4.24 / -4.14", "pass"
   "hdll clkbuf_8", "800", "0.04", "fall", "1.0478", "1.0015", "0.9603", "87.54", "90.03", "-2.49", "-1.91 / -1.83", "pass"
   "hdll clkbuf_8", "800", "0.06", "rise", "0.8918", "0.8386", "0.7931", "98.69", "104.35", "-5.66", "-4.26 / -4.12", "pass"
   "hdll clkbuf_8", "800", "0.06", "fall", "1.0731", "1.0015", "0.9413", "131.81", "135.55", "-3.74", "-1.93 / -1.81", "pass"
   "hdll clkbuf_8", "800", "0.08", "rise", "0.9116", "0.8386", "0.7794", "132.18", "139.77", "-7.59", "-4.29 / -4.10", "pass"
   "hdll clkbuf_8", "800", "0.08", "fall", "1.1000", "1.0015", "0.9234", "176.67", "181.67", "-5.00", "-1.95 / -1.79", "pass"
   "hdll clkbuf_8", "800", "0.10", "rise", "0.9325", "0.8386", "0.7663", "166.18", "175.73", "-9.55", "-4.32 / -4.08", "pass"
   "hdll clkbuf_8", "800", "0.10", "fall", "1.1287", "1.0015", "0.9063", "222.35", "228.60", "-6.25", "-1.96 / -1.77", "pass"
   "hdll clkinv_4", "800", "0.02", "rise", "0.4825", "0.4738", "0.4656", "16.94", "20.52", "-3.58", "-7.55 / -7.15", "miss"
   "hdll clkinv_4", "800", "0.02", "fall", "0.4849", "0.4757", "0.4670", "17.88", "21.01", "-3.12", "-7.43 / -7.12", "miss"
   "hdll clkinv_4", "800", "0.04", "rise", "0.4917", "0.4738", "0.4577", "33.94", "41.12", "-7.18", "-7.76 / -6.95", "miss"
   "hdll clkinv_4", "800", "0.04", "fall", "0.4946", "0.4757", "0.4588", "35.83", "42.10", "-6.26", "-7.59 / -6.96", "miss"
   "hdll clkinv_4", "800", "0.06", "rise", "0.5014", "0.4738", "0.4503", "51.08", "61.88", "-10.80", "-7.96 / -6.75", "miss"
   "hdll clkinv_4", "800", "0.06", "fall", "0.5049", "0.4757", "0.4509", "53.94", "63.37", "-9.42", "-7.75 / -6.81", "miss"
   "hdll clkinv_4", "800", "0.08", "rise", "0.5117", "0.4738", "0.4432", "68.46", "82.89", "-14.43", "-8.17 / -6.55", "miss"
   "hdll clkinv_4", "800", "0.08", "fall", "0.5158", "0.4757", "0.4435", "72.31", "84.90", "-12.59", "-7.91 / -6.67", "miss"
   "hdll clkinv_4", "800", "0.10", "rise", "0.5226", "0.4738", "0.4365", "86.15", "104.22", "-18.07", "-8.37 / -6.37", "miss"
   "hdll clkinv_4", "800", "0.10", "fall", "0.5274", "0.4757", "0.4364", "90.99", "106.79", "-15.80", "-8.07 / -6.53", "miss"
   "hdll buf_4", "800", "0.02", "rise", "0.9243", "0.9045", "0.8858", "38.47", "40.88", "-2.41", "-4.52 / -4.46", "pass"
   "hdll buf_4", "800", "0.02", "fall", "1.1439", "1.1180", "1.0936", "50.32", "51.56", "-1.25", "-1.81 / -1.78", "pass"
   "hdll buf_4", "800", "0.04", "rise", "0.9452", "0.9045", "0.8681", "77.09", "81.94", "-4.85", "-4.55 / -4.43", "pass"
   "hdll buf_4", "800", "0.04", "fall", "1.1714", "1.1180", "1.0705", "100.86", "103.35", "-2.49", "-1.82 / -1.76", "pass"
   "hdll buf_4", "800", "0.06", "rise", "0.9674", "0.9045", "0.8513", "116.06", "123.35", "-7.29", "-4.59 / -4.40", "pass"
   "hdll buf_4", "800", "0.06", "fall", "1.2006", "1.1180", "1.0487", "151.86", "155.60", "-3.74", "-1.83 / -1.75", "pass"
   "hdll buf_4", "800", "0.08", "rise", "0.9909", "0.9045", "0.8354", "155.51", "165.29", "-9.77", "-4.62 / -4.37", "pass"
   "hdll buf_4", "800", "0.08", "fall", "1.2316", "1.1180", "1.0280", "203.57", "208.55", "-4.98", "-1.84 / -1.73", "pass"
   "hdll buf_4", "800", "0.10", "rise", "1.0159", "0.9045", "0.8203", "195.65", "207.95", "-12.30", "-4.65 / -4.35", "pass"
   "hdll buf_4", "800", "0.10", "fall", "1.2646", "1.1180", "1.0084", "256.18", "262.45", "-6.27", "-1.85 / -1.72", "pass"
   "hdll nand2_2", "800", "0.02", "rise", "0.8851", "0.8658", "0.8476", "37.52", "42.66", "-5.15", "-8.33 / -8.16", "miss"
   "hdll nand2_2", "800", "0.02", "fall", "0.9017", "0.8815", "0.8624", "39.22", "43.04", "-3.82", "-7.21 / -7.13", "pass"
   "hdll nand2_2", "800", "0.04", "rise", "0.9055", "0.8658", "0.8303", "75.19", "85.50", "-10.32", "-8.41 / -8.07", "miss"
   "hdll nand2_2", "800", "0.04", "fall", "0.9230", "0.8815", "0.8444", "78.60", "86.22", "-7.62", "-7.23 / -7.08", "pass"
   "hdll nand2_2", "800", "0.06", "rise", "0.9271", "0.8658", "0.8139", "113.16", "128.70", "-15.53", "-8.50 / -7.98", "miss"
   "hdll nand2_2", "800", "0.06", "fall", "0.9457", "0.8815", "0.8274", "118.32", "129.67", "-11.35", "-7.25 / -7.03", "pass"
   "hdll nand2_2", "800", "0.08", "rise", "0.9500", "0.8658", "0.7984", "151.61", "172.42", "-20.81", "-8.59 / -7.89", "miss"
   "hdll nand2_2", "800", "0.08", "fall", "0.9698", "0.8815", "0.8112", "158.56", "173.52", "-14.97", "-7.25 / -6.98", "pass"
   "hdll nand2_2", "800", "0.10", "rise", "0.9743", "0.8658", "0.7836", "190.65", "216.85", "-26.19", "-8.67 / -7.81", "miss"
   "hdll nand2_2", "800", "0.10", "fall", "0.9954", "0.8815", "0.7959", "199.47", "217.90", "-18.43", "-7.23 / -6.92", "pass"
   "hdll mux2_1", "333", "0.02", "rise", "2.1693", "2.1167", "2.0672", "102.08", "106.91", "-4.83", "-2.09 / -1.97", "pass"
   "hdll mux2_1", "333", "0.02", "fall", "2.9183", "2.8509", "2.7873", "131.06", "130.91", "+0.14", "-0.19 / -0.21", "pass"
   "hdll mux2_1", "333", "0.04", "rise", "2.2253", "2.1167", "2.0206", "204.68", "214.30", "-9.62", "-2.15 / -1.90", "pass"
   "hdll mux2_1", "333", "0.04", "fall", "2.9898", "2.8509", "2.7271", "262.68", "262.21", "+0.47", "-0.18 / -0.22", "pass"
   "hdll mux2_1", "333", "0.06", "rise", "2.2849", "2.1167", "1.9766", "308.29", "322.72", "-14.43", "-2.20 / -1.84", "pass"
   "hdll mux2_1", "333", "0.06", "fall", "3.0657", "2.8509", "2.6702", "395.45", "394.81", "+0.64", "-0.17 / -0.22", "pass"
   "hdll mux2_1", "333", "0.08", "rise", "2.3484", "2.1167", "1.9350", "413.41", "432.60", "-19.19", "-2.25 / -1.76", "pass"
   "hdll mux2_1", "333", "0.08", "fall", "3.1463", "2.8509", "2.6163", "529.96", "529.20", "+0.75", "-0.16 / -0.23", "pass"
   "hdll mux2_1", "333", "0.10", "rise", "2.4163", "2.1167", "1.8957", "520.61", "544.56", "-23.95", "-2.29 / -1.69", "pass"
   "hdll mux2_1", "333", "0.10", "fall", "3.2320", "2.8509", "2.5652", "666.82", "665.95", "+0.87", "-0.16 / -0.23", "pass"
