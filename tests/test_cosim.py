from tiller import cosim


def run_folder(tmp_path, bench, log, deck=".param vdd=1.5\n.param light_uw=100\n"):
    folder = tmp_path / bench / "typical"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    (folder / "run.sp").write_text(deck)
    return folder


def test_last_param_wins():
    assert cosim.parameters(".param side=1\n.param vdd=1.5\n.param side=-1\n") == {"side": "-1", "vdd": "1.5"}


def test_other_errors_give_no_figure(tmp_path):
    folder = run_folder(tmp_path, "settle", "doAnalyses: TRAN:  Timestep too small; time = 2.5e-05\nrun simulation(s) aborted\n")
    status, figures = cosim.judge(folder)
    assert status.startswith("no figure") and not figures


def test_long_reversal_gives_no_figure(tmp_path):
    log = "Error: time reversal (4.1870e-06->4.1869e-06) in Icarus Shim VPI!\n" \
          "Error: time reversal (8.000002e-06->7.99e-06) in Icarus Shim VPI!\n"
    status, figures = cosim.judge(run_folder(tmp_path, "settle", log))
    assert "reversal of 10.00 ns" in status and not figures


def test_short_reversal_reaches_the_post_script(tmp_path):
    log = "Error: time reversal (4.187053e-06->4.187014349e-06) in Icarus Shim VPI!\n"
    status, figures = cosim.judge(run_folder(tmp_path, "settle", log))
    # no waveform in this folder, so the post script must refuse, not invent a figure
    assert status.startswith("no figure") and "missing" in status and not figures


def test_no_folders_fails(tmp_path):
    assert cosim.main([str(tmp_path)]) == 1
