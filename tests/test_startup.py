import pytest

from rhizo import measure, startup

DESIGN = startup.DESIGN_CURRENTS


def write_levels(path, values):
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    return path


@pytest.fixture
def run_main(monkeypatch, capsys):
    """Run startup.main in folder; return its exit status and printed figures."""
    def run(folder):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        status = startup.main()
        figures = {}
        for line in capsys.readouterr().out.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return status, figures
    return run


# Known answers

def test_error_against_reference_not_sample():
    reference = dict(DESIGN)
    sample = {**DESIGN, "rise": 63.7e-6}
    errors, too_low = startup.current_errors(reference, sample)
    # 2 % of the reference; against the sample it would be 2.04 %
    assert errors["rise"] == pytest.approx(2.0, abs=1e-9)
    assert errors["fall"] == 0
    assert too_low == []


def test_error_of_reversed_current():
    reference = dict(DESIGN)
    sample = {**DESIGN, "buffer": -25e-6}
    errors, _ = startup.current_errors(reference, sample)
    assert errors["buffer"] == pytest.approx(200.0)


def test_low_reference_counts_as_full_error():
    reference = {**DESIGN, "fall": 0.4 * DESIGN["fall"]}
    errors, too_low = startup.current_errors(reference, dict(reference))
    assert errors["fall"] == startup.MISSING_REFERENCE_ERROR_PCT
    assert too_low == ["fall"]


def test_reference_just_above_minimum_is_used():
    reference = {**DESIGN, "fall": 0.6 * DESIGN["fall"]}
    sample = {**reference, "fall": 0.6 * DESIGN["fall"] * 1.01}
    errors, too_low = startup.current_errors(reference, sample)
    assert errors["fall"] == pytest.approx(1.0, rel=1e-6)
    assert too_low == []


# Worst

@pytest.mark.parametrize("errors, name", [
    ({"rise": 3.0, "buffer": 1.0}, "rise"),
    ({"rise": 1.0, "buffer": 3.0}, "buffer"),
])
def test_worst_error_both_orders(errors, name):
    assert startup.worst_error(errors) == (3.0, name)


def test_worst_error_of_nothing_fails():
    with pytest.raises(measure.MeasurementError):
        startup.worst_error({})


# Whole post step

def test_main_on_ngspice_output(run_main, tmp_path, cases):
    for name in (startup.REFERENCE_FILE, startup.SAMPLE_FILE):
        (tmp_path / name).write_text((cases / name).read_text())
    status, figures = run_main(tmp_path)
    assert status == 0
    assert figures["error_pct"] < 0.01
    assert figures["rise_reference_ua"] == pytest.approx(66.16, abs=0.01)
    assert figures["lo_reference_ua"] == pytest.approx(50.66, abs=0.01)
    assert figures["replica_reference_ua"] == pytest.approx(212.18, abs=0.01)


def test_main_reports_the_worst(run_main, tmp_path):
    write_levels(tmp_path / startup.REFERENCE_FILE, DESIGN)
    write_levels(tmp_path / startup.SAMPLE_FILE, {**DESIGN, "sum": 67.2e-6, "buffer": 24.5e-6})
    status, figures = run_main(tmp_path)
    assert status == 0
    assert figures["error_pct"] == pytest.approx(4.0, abs=1e-6)
    assert figures["buffer_error_pct"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("name", ["lo", "replica"])
def test_main_judges_lo_and_replica(run_main, tmp_path, name):
    write_levels(tmp_path / startup.REFERENCE_FILE, DESIGN)
    write_levels(tmp_path / startup.SAMPLE_FILE, {**DESIGN, name: 0.97 * DESIGN[name]})
    status, figures = run_main(tmp_path)
    assert status == 0
    assert figures["error_pct"] == pytest.approx(3.0, abs=1e-6)
    assert figures[f"{name}_error_pct"] == pytest.approx(3.0, abs=1e-6)


def test_main_with_unstarted_reference(run_main, tmp_path):
    write_levels(tmp_path / startup.REFERENCE_FILE, {**DESIGN, "fall": 1e-15})
    write_levels(tmp_path / startup.SAMPLE_FILE, {**DESIGN, "fall": 1e-15})
    status, figures = run_main(tmp_path)
    assert status == 0
    assert figures["error_pct"] == 100


# Inputs that cannot be measured

def test_missing_sample_file_fails(run_main, tmp_path):
    write_levels(tmp_path / startup.REFERENCE_FILE, DESIGN)
    status, figures = run_main(tmp_path)
    assert status == 1
    assert figures == {}


@pytest.mark.parametrize("reference, sample", [
    # an empty value, as a failed measure leaves it
    (DESIGN, "rise \nfall 2e-5\nsum 1e-4\nbuffer 2e-5\nlo 5e-5\nreplica 2e-4\n"),
    ({**DESIGN, "sum": "1.2e-4x"}, DESIGN),
    (DESIGN, {name: DESIGN[name] for name in ("rise", "fall", "sum")}),
    # the four currents that the first bench sampled, without the LO bias
    (DESIGN, {name: DESIGN[name] for name in ("rise", "fall", "sum", "buffer")}),
    ({name: DESIGN[name] for name in DESIGN if name != "lo"}, DESIGN),
    ({**DESIGN, "rise": "nan"}, DESIGN),
])
def test_bad_input_fails(run_main, tmp_path, reference, sample):
    write_levels(tmp_path / startup.REFERENCE_FILE, reference)
    if isinstance(sample, str):
        (tmp_path / startup.SAMPLE_FILE).write_text(sample)
    else:
        write_levels(tmp_path / startup.SAMPLE_FILE, sample)
    status, _ = run_main(tmp_path)
    assert status == 1
