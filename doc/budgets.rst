Budgets
=======

Each budget of the plan is given below beside what was measured on this machine, with the run that measured it. CI runs on two cores, and ``.ci/run`` prints the time of every stage. The sampling stages also print, for each cell, the decks they wrote, the decks that ngspice ran and the time of one deck, which is the pool time of the cell times the job count over the decks run.

.. list-table::
   :header-rows: 1
   :widths: 26 20 30 24

   * - Item
     - Budget
     - Measured
     - Run
   * - model load, flattened ``tt_mm``
     - 0.4 s
     - 0.34 to 0.40 s
     - three ``ngspice -b`` runs of a deck that holds the models, one nfet and an operating point
   * - sample deck of amber_inv_1 (two strikes)
     - about 0.6 s
     - 0.26 s (Monte Carlo), 0.21 s (SSS); 0.39 s and 0.34 s before the deck cost levers
     - the mc and sss stages of the CI run of ``.ci/run`` at commit 9d6269d on a clean clone with an empty HOME under ``taskset -c 0,1``, 200 and 500 decks on 2 jobs
   * - sample deck of amber_inv_4 (two strikes)
     - not set
     - 0.63 s
     - ``bin/amber-upset mc -cells amber_inv_4,amber_nor2_1,amber_buf_1 -jobs 4``, 200 decks of each cell on 4 jobs, outside CI
   * - sample deck of amber_nand2_1 (four strikes)
     - 1.3 s
     - 0.30 s (Monte Carlo), 0.31 s (SSS); 0.66 s and 0.61 s before the levers
     - the mc and sss stages of the CI run of ``.ci/run`` at commit 9d6269d on a clean clone with an empty HOME under ``taskset -c 0,1``, 200 and 500 decks on 2 jobs
   * - sample deck of amber_nor2_1 (four strikes)
     - not set
     - 0.61 s
     - the run outside CI named for amber_inv_4
   * - sample deck of amber_buf_1 (four strikes)
     - not set
     - 0.64 s
     - the same
   * - sample deck of amber_dlatch_1 (four strikes, 500 ps window)
     - at least 2.5 times cheaper than the 5.06 s of step 5
     - 0.75 s in the mc stage (6.7 times cheaper); one deck alone 0.80 s against 4.41 s without the levers (5.51 times), 6.8 transients a strike against 9.5
     - the mc stage of the CI run of ``.ci/run`` at commit 9d6269d on a clean clone with an empty HOME under ``taskset -c 0,1``, 200 decks on 2 jobs; ``taskset -c 0 tclsh tools/lever_benchmark.tcl`` at the commit that added the levers (3e721a6), one job
   * - sample deck of amber_dfrtp_1 (eight strikes, 500 ps window)
     - about 50 s
     - 2.77 s against 13.86 s without the levers (5.00 times), 7.9 transients a strike against 9.2; 20.87 s in step 5 with 200 decks on 4 jobs
     - ``taskset -c 0 tclsh tools/lever_benchmark.tcl`` at 3e721a6, one job; the step 5 figure from ``bin/amber-upset mc -cells amber_dfrtp_1 -jobs 4`` outside CI
   * - sample deck of amber_dice_1 (four pair strikes of q1, 1 ns window)
     - a count within 50 to 200 in CI, on one state
     - 0.97 s in the mc stage of CI, 200 decks on 2 jobs, and its 52 gradient decks in 29.6 s; both states' eight strikes 1.87 s a deck outside CI
     - the mc stage of the CI run of ``.ci/run`` at commit 3e09475 on a clean clone with an empty HOME under ``taskset -c 0,1``; ``bin/amber-upset mc -cells amber_dice_1 -jobs 6`` at commit 2b41d05 under ``taskset -c 2-7``
   * - gradient decks of the predicted bracket
     - made once for each sampled cell and read through the cache after that
     - 4, 8 and 28 decks for amber_inv_1, amber_nand2_1 and amber_dlatch_1 in 0.5, 1.4 and 13.2 s; the flip-flop's 52 decks in 80.3 s, in the tests
     - the mc stage and the tests stage of the CI run of ``.ci/run`` at commit 9d6269d on a clean clone with an empty HOME under ``taskset -c 0,1``
   * - worst-case point searches of the four proof points
     - starts x iterations x (2n + 1) single-strike decks
     - 75, 91 and 225 search decks for the combinational proof points and 761 for amber_dlatch_1 M q1 (58 of them after two refinements of the resolution), and 200 importance-sampling decks each, 422.6 s for the wcp stage; 132.0 s with the three combinational proof points alone
     - the wcp stage of the CI run of ``.ci/run`` at commit 93dfba9 on a clean clone with an empty HOME under ``taskset -c 2,3`` (a second CI run shared the machine); the earlier figure from the CI run at 65a1424
   * - SSS of the latch in CI
     - 50 decks a scale
     - 250 decks at scales 2 to 6 (200 more of scale 1 from the cache), 120.9 s in the pool on 2 jobs, 0.97 s a deck
     - the sss stage of the CI run of ``.ci/run`` at commit 93dfba9 on a clean clone with an empty HOME under ``taskset -c 2,3`` (a second CI run shared the machine)
   * - reference run of the table of estimates
     - outside CI
     - mc 55.2 s (200 flip-flop decks at 1.64 s), sss 578.6 s (1000 flip-flop decks at 2.89 s, 750 latch decks at 0.63 s), the latch's four searches and their importance sampling in 862 s of pool time (1614, 2874, 2413 and 1144 search decks); the flip-flop's S l0 6756 evaluations in 1432 s without converging and SN l0 with its importance sampling in 230 s, and its other six strikes 2837 s on 6 jobs, about 2.5 hours of wall time in all
     - ``bin/amber-upset run -cells amber_dlatch_1,amber_dfrtp_1 -samples 200 -jobs 6`` at commit 6453261 on 6 cores, stopped during the flip-flop's third search, then ``bin/amber-upset wcp -cells amber_dfrtp_1 -jobs 6`` at commit 3539c10 through the same cache
   * - writing and keying a deck
     - under 5% of its ngspice time
     - 8.0 ms a deck against 0.652 s of ngspice, 1.22% (1.90% with the run object of 0.22 s). Before the manifest line it was 1510.8 ms against 0.929 s, 163%.
     - ``tclsh tools/deck_benchmark.tcl -jobs 3`` (50 sample decks of amber_inv_1 and amber_nand2_1); the earlier figure from the same script on the code before the manifest
   * - sampling decks in CI
     - 200 Monte Carlo decks for each listed cell, SSS on the proof cells at 50 to 200 per scale, 200 signoff sampler runs
     - 800 Monte Carlo decks (200 for each of amber_inv_1, amber_nand2_1, amber_dlatch_1 and the DICE latch's state q1), 1250 SSS decks (100 at each of five scales for amber_inv_1 and amber_nand2_1 and 50 for amber_dlatch_1, with their Monte Carlo decks read from the cache), 1952 decks of the four worst-case point searches (1152) and their importance sampling (800), the gradient decks of the four sampled cells (88), 200 sampler runs in signoff
     - the shipped spec's ``samples -mc 200 -sss_count 100 -mc_cells -sss_cells`` and ``search`` entries, run by ``bin/amber-upset run``
   * - Liberty stage
     - within the CI total
     - 1020.0 s for 898 decks, 838 of them constraint decks on grids refined to 1.5 ns; 382.1 s with 3 x 3 constraint grids to 500 ps
     - the run stage of the CI run of ``.ci/run`` at commit 3e09475 on a clean clone with an empty HOME under ``taskset -c 0,1``; the earlier figure from the CI run at commit 2b41d05, while other runs used the other six cores
   * - stages of the main job
     - within the CI total
     - qcrit 9.1 s, liberty 1020.0 s, mc 237.2 s (of which 96.9 s the DICE latch's 200 decks and 29.6 s its 52 gradient decks), sss 233.6 s, wcp 347.3 s, path cases 26.2 s, estimates 0.2 s, 1874 s in all; at b078714, with 3 x 3 constraint grids and the DICE latch's D unbuffered, 977 s; at 93dfba9, before the DICE latch, 1301 s with a second CI run on the machine; with the deck cost levers alone (65a1424) 915 s, and before them qcrit 32.4 s, mc 617.1 s (506.0 s the latch), sss 252.7 s, wcp 205.8 s
     - the run stage of the CI run of ``.ci/run`` at commit 3e09475 on a clean clone with an empty HOME under ``taskset -c 0,1``; the earlier figures from the CI runs at b078714, 93dfba9, 65a1424 and of step 5
   * - CI
     - 32 minutes on 2 cores with the deck cost levers, 40 minutes with the latch's proof point and SSS, and 46 minutes with the DICE latch, inside the 50 minutes planned
     - 2632 s, about 44 minutes, with the constraint grids refined to 1.5 ns and the write checks (install 4 s, run 1874 s, tests 516 s with 935 passed, signoff 238 s); 1436 s, about 24 minutes, with the DICE latch (install 3 s, run 977 s, tests 291 s with 905 passed, signoff 165 s); 1381 s with the levers alone (run 915 s, tests 348 s with 818 passed, signoff 114 s); 1917 s with the latch's proof point and SSS (run 1301 s, tests 477 s with 848 passed, signoff 135 s); 2230 s before the levers
     - the CI run of ``.ci/run`` at commit 3e09475 on a clean clone with an empty HOME under ``taskset -c 0,1``, the CI run at commit b078714 under ``taskset -c 0,1`` (a search outside CI ran on the other six cores), and the CI runs at commits 65a1424 and 93dfba9 under ``taskset -c 2,3``
