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
     - 0.39 s (Monte Carlo), 0.34 s (SSS)
     - the mc and sss stages of the CI run of ``.ci/run`` on a clean clone with an empty HOME under ``taskset -c 0,1``, 200 and 500 decks on 2 jobs
   * - sample deck of amber_inv_4 (two strikes)
     - not set
     - 0.63 s
     - ``bin/amber-upset mc -cells amber_inv_4,amber_nor2_1,amber_buf_1 -jobs 4``, 200 decks of each cell on 4 jobs, outside CI
   * - sample deck of amber_nand2_1 (four strikes)
     - 1.3 s
     - 0.66 s (Monte Carlo), 0.61 s (SSS)
     - the mc and sss stages of the CI run of ``.ci/run`` on a clean clone with an empty HOME under ``taskset -c 0,1``, 200 and 500 decks on 2 jobs
   * - sample deck of amber_nor2_1 (four strikes)
     - not set
     - 0.61 s
     - the run outside CI named for amber_inv_4
   * - sample deck of amber_buf_1 (four strikes)
     - not set
     - 0.64 s
     - the same
   * - sample deck of amber_dlatch_1 (four strikes, 500 ps window)
     - about 3 s (10 minutes for 200 decks on 2 cores)
     - 5.06 s
     - the mc stage of the CI run of ``.ci/run`` on a clean clone with an empty HOME under ``taskset -c 0,1``, 200 decks on 2 jobs
   * - sample deck of amber_dfrtp_1 (eight strikes, 500 ps window)
     - about 50 s
     - 20.87 s
     - ``bin/amber-upset mc -cells amber_dfrtp_1 -jobs 4``, 200 decks on 4 jobs, outside CI
   * - worst-case point searches of the three proof points
     - starts x iterations x (2n + 1) single-strike decks
     - 71, 91 and 235 search decks and 200 importance-sampling decks each, 205.8 s for the wcp stage
     - the wcp stage of the CI run of ``.ci/run`` on a clean clone with an empty HOME under ``taskset -c 0,1``
   * - writing and keying a deck
     - under 5% of its ngspice time
     - 8.0 ms a deck against 0.652 s of ngspice, 1.22% (1.90% with the run object of 0.22 s). Before the manifest line it was 1510.8 ms against 0.929 s, 163%.
     - ``tclsh tools/deck_benchmark.tcl -jobs 3`` (50 sample decks of amber_inv_1 and amber_nand2_1); the earlier figure from the same script on the code before the manifest
   * - sampling decks in CI
     - 200 Monte Carlo decks for each listed cell, SSS on the proof cells at 50 to 200 per scale, 200 signoff sampler runs
     - 600 Monte Carlo decks (200 for each of amber_inv_1, amber_nand2_1 and amber_dlatch_1), 1000 SSS decks (100 at each of five scales for amber_inv_1 and amber_nand2_1, with their 400 Monte Carlo decks read from the cache), 997 decks of the three worst-case point searches (397) and their importance sampling (600), 200 sampler runs in signoff
     - the shipped spec's ``samples -mc 200 -sss_count 100 -mc_cells -sss_cells`` and ``search`` entries, run by ``bin/amber-upset run``
   * - Liberty stage
     - within the CI total
     - 520.3 s, of which about 200 s are the 14 constraint decks of the storage cells
     - the run stage of the CI run of ``.ci/run`` on a clean clone with an empty HOME under ``taskset -c 0,1``
   * - stages of the main job
     - within the CI total
     - qcrit 32.4 s, liberty 520.3 s, mc 617.1 s (of which 506.0 s the latch), sss 252.7 s, wcp 205.8 s, path cases 26.2 s
     - the run stage of the CI run of ``.ci/run`` on a clean clone with an empty HOME under ``taskset -c 0,1``
   * - CI
     - 40 minutes on 2 cores, which leaves room for the DICE latch and the controls inside the 60-minute limit
     - 2230 s over all stages, about 37 minutes (run 1655 s, tests 357 s with 767 passed, signoff 214 s, install 4 s)
     - the CI run of ``.ci/run`` on a clean clone with an empty HOME under ``taskset -c 0,1``
