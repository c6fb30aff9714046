import glob
import re
import tomllib

from conftest import ROOT

GMIN = re.compile(r"^\.options\b.*\bgmin=1e-15\b", re.IGNORECASE | re.MULTILINE)


def outside_control(text):
    return re.sub(r"^\.control\b.*?^\.endc\b", "", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)


def test_signoff_configurations_state_gmin():
    for config in ("signoff/egmull.toml", "benches/keeper/keeper.toml"):
        with open(f"{ROOT}/{config}", "rb") as f:
            options = tomllib.load(f)["spice"]["options"]
        assert "gmin=1e-15" in options.split(), config


def test_every_deck_states_gmin_in_the_netlist():
    decks = glob.glob(f"{ROOT}/benches/**/*.sp", recursive=True)
    assert decks
    for deck in decks:
        assert GMIN.search(outside_control(open(deck).read())), deck


def test_generated_decks_state_gmin():
    for script in ("benches/unit_costs.py", "benches/run_sizing_inv_1.py", "benches/run_sizing_buf_2.py",
                   "benches/run_tie_1_forms.py"):
        assert ".options gmin=1e-15" in open(f"{ROOT}/{script}").read(), script


def test_gmin_inside_control_alone_is_not_enough():
    deck = "* t\n.control\n.options gmin=1e-15\n.endc\n"
    assert not GMIN.search(outside_control(deck))
