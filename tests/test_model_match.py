# ==========================================================================
# test_model_match.py  inductor targets against extracted instances
# ==========================================================================
import pytest

from brila import model_match

TARGETS = """
[cell_a.xt1]
model = "inductor3"
l1    = 0.45e-9
l2    = 3.9e-9
k     = 0.53

[cell_a.xl1]
model = "inductor2"
l1    = 4.4e-9
"""


def netlist(t1="l1=0.45n l2=3.9n k=0.53", l1="l1=4.4n"):
    return f"""* extracted
.subckt cell_a LA LC LB SUB
XT1 LA LC LB SUB inductor3 w=10u s=2u d=100u nr_r=3
+ {t1} r1=1 r2=5
XL1 LA n1 SUB inductor2 w=10u s=2u d=100u nr_r=3 {l1} r1=3
C1 LA SUB 10f
.ends cell_a
"""


@pytest.fixture
def wanted(tmp_path):
    path = tmp_path / "targets.toml"
    path.write_text(TARGETS)
    return model_match.targets(path, "cell_a")


def count(text, wanted):
    return len(model_match.differences(model_match.instances(text, "cell_a"), wanted))


# --------------------------------------------------------------------------
# Limits
# --------------------------------------------------------------------------

def test_on_target_counts_none(wanted):
    assert count(netlist(), wanted) == 0


@pytest.mark.parametrize("value, expected", [("0.4945n", 0), ("0.4955n", 1),
                                             ("0.4055n", 0), ("0.4045n", 1)])
def test_primary_just_inside_and_just_past_ten_percent(wanted, value, expected):
    assert count(netlist(t1=f"l1={value} l2=3.9n k=0.53"), wanted) == expected


@pytest.mark.parametrize("value, expected", [("0.5825", 0), ("0.5835", 1), ("-0.53", 1)])
def test_coupling_past_tolerance_or_of_the_other_sign(wanted, value, expected):
    assert count(netlist(t1=f"l1=0.45n l2=3.9n k={value}"), wanted) == expected


def test_each_failing_instance_counts_once_in_either_order(wanted):
    first = netlist(t1="l1=0.2n l2=1.9n k=-0.53", l1="l1=4.4n")
    second = netlist(t1="l1=0.45n l2=3.9n k=0.53", l1="l1=2.2n")
    assert count(first, wanted) == 1
    assert count(second, wanted) == 1
    assert count(netlist(t1="l1=0.2n l2=3.9n k=0.53", l1="l1=2.2n"), wanted) == 2


# --------------------------------------------------------------------------
# Inputs that cannot be judged
# --------------------------------------------------------------------------

def test_instance_without_target_fails(wanted):
    text = netlist().replace(".ends", "XL2 LA n2 SUB inductor2 l1=1n r1=1\n.ends")
    with pytest.raises(model_match.MatchError, match="without a target xl2"):
        count(text, wanted)


def test_target_without_instance_fails(wanted):
    text = "\n".join(line for line in netlist().splitlines() if not line.startswith("XL1"))
    with pytest.raises(model_match.MatchError, match="without a drawn instance xl1"):
        count(text, wanted)


@pytest.mark.parametrize("broken", ["l1=n0.45 l2=3.9n k=0.53", "l2=3.9n k=0.53",
                                    "l1=0.45n l2=3.9n k", "l1=nan l2=3.9n k=0.53"])
def test_garbled_instance_fails(wanted, broken):
    with pytest.raises(model_match.MatchError):
        count(netlist(t1=broken), wanted)


def test_missing_cell_or_ends_fails(wanted):
    with pytest.raises(model_match.MatchError, match="expected one .subckt"):
        model_match.instances(netlist().replace("cell_a", "cell_b"), "cell_a")
    with pytest.raises(model_match.MatchError, match="no .ends"):
        model_match.instances(netlist().replace(".ends cell_a", ""), "cell_a")


@pytest.mark.parametrize("text", ["[cell_a.xt1]\nmodel = \"inductor3\"\nl1 = 1e-9\n",
                                  "[cell_a.xt1\n", "[other.xt1]\nmodel=\"inductor2\"\nl1=1e-9\n",
                                  "[cell_a.xl1]\nmodel = \"inductor2\"\nl1 = 1e-9\nq = 3\n"])
def test_garbled_targets_fail(tmp_path, text):
    path = tmp_path / "targets.toml"
    path.write_text(text)
    with pytest.raises(model_match.MatchError):
        model_match.targets(path, "cell_a")


def test_command_prints_the_count_and_fails_without_a_netlist(tmp_path, capsys):
    targets = tmp_path / "targets.toml"
    targets.write_text(TARGETS)
    spice = tmp_path / "cell_a.spice"
    spice.write_text(netlist(t1="l1=0.45n l2=3.9n k=-0.53"))
    assert model_match.main(["--netlist", str(spice), "--cell", "cell_a",
                             "--targets", str(targets)]) == 0
    assert capsys.readouterr().out.strip() == "mismatches = 1"
    assert model_match.main(["--netlist", str(tmp_path / "none.spice"), "--cell", "cell_a",
                             "--targets", str(targets)]) == 1
    assert "mismatches" not in capsys.readouterr().out
