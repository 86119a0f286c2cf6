"""Error budget arithmetic"""

import math
from dataclasses import replace

import pytest

from driverail import budget


def test_error_shares_add_to_limit():
    total = budget.error_total(budget.ERROR_SHARES)
    print(f"error shares total {total:.2f} mV")
    assert total == pytest.approx(budget.ERROR_LIMIT_MV)
    assert all(share.budget_mv > 0 for share in budget.ERROR_SHARES)


def test_doubled_share_shows_in_total():
    shares = [replace(share, budget_mv=2 * share.budget_mv) if share.name == "finite gain" else share
              for share in budget.ERROR_SHARES]
    total = budget.error_total(shares)
    print(f"with finite gain doubled {total:.2f} mV")
    assert total == pytest.approx(6.5)
    assert total > budget.ERROR_LIMIT_MV


def test_finite_gain_share_needs_55_db():
    gain = budget.gain_needed(1.5, vdd=1.98, margin=0.15)
    assert gain == pytest.approx(0.84 / 1.5e-3)
    assert 20 * math.log10(gain) == pytest.approx(54.96, abs=0.01)


def test_offset_split_against_hand_numbers():
    # Hand figures: sqrt(2) A / sqrt(W L), sources scaled by gm_source / gm of the P pair (116 uS)
    p_pair = math.sqrt(2) * 10.89 / math.sqrt(122.5)
    n_pair = math.sqrt(2) * 5.456 / math.sqrt(60)
    top = math.sqrt(2) * 5.856 / math.sqrt(960) * 290 / 116
    bottom = math.sqrt(2) * 3.356 / math.sqrt(240) * 500 / 116
    assert p_pair == pytest.approx(1.3915, abs=1e-4)
    assert top == pytest.approx(0.6682, abs=1e-4)
    assert bottom == pytest.approx(1.3205, abs=1e-4)

    split = budget.offset_split()
    print(f"offset near VSS {split['near VSS']['rss']:.3f} mV, near VDD {split['near VDD']['rss']:.3f} mV")
    assert split["near VSS"]["rows"]["P pair"] == pytest.approx(p_pair, rel=1e-9)
    assert split["near VDD"]["rows"]["N pair"] == pytest.approx(n_pair, rel=1e-9)
    assert split["near VSS"]["rows"]["top sources"] == pytest.approx(top, rel=1e-9)
    assert split["near VSS"]["rows"]["bottom mirror"] == pytest.approx(bottom, rel=1e-9)
    assert split["near VSS"]["rss"] == pytest.approx(2.1181, abs=1e-3)
    assert split["near VDD"]["rss"] == pytest.approx(1.8390, abs=1e-3)


def test_wrong_matching_constant_is_detected():
    wrong = dict(budget.MATCHING_MV_UM, pfet_01v8_lvt=budget.MATCHING_MV_UM["nfet_01v8"])
    right = budget.offset_split()["near VSS"]
    taken = budget.offset_split(matching=wrong)["near VSS"]
    print(f"P pair with nfet_01v8's constant {taken['rows']['P pair']:.3f} mV against {right['rows']['P pair']:.3f} mV")
    assert taken["rows"]["P pair"] == pytest.approx(0.4288, abs=1e-3)
    assert right["rss"] - taken["rss"] > 0.4


def test_unknown_device_raises():
    parts = [replace(part, device="nfet_nokit") if part.name == "N pair" else part for part in budget.PARTS]
    with pytest.raises(ValueError, match="nfet_nokit"):
        budget.offset_split(parts)


def test_source_referred_by_gm_ratio():
    parts = [replace(part, current=2 * part.current) if part.name == "bottom mirror" else part
             for part in budget.PARTS]
    base = budget.offset_split()["near VSS"]["rows"]["bottom mirror"]
    doubled = budget.offset_split(parts)["near VSS"]["rows"]["bottom mirror"]
    assert doubled == pytest.approx(2 * base)


def test_worst_rail_in_either_order():
    low = {"rows": {}, "rss": 1.7}
    high = {"rows": {}, "rss": 2.4}
    for split in ({"near VSS": high, "near VDD": low}, {"near VDD": low, "near VSS": high}):
        assert budget.worst_rail(split) == ("near VSS", 2.4)
    for split in ({"near VSS": low, "near VDD": high}, {"near VDD": high, "near VSS": low}):
        assert budget.worst_rail(split) == ("near VDD", 2.4)
    assert budget.worst_rail([("near VDD", high), ("near VSS", low)]) == ("near VDD", 2.4)


def test_current_budget_total():
    total = budget.current_total()
    print(f"supply current {total * 1e6:.0f} uA")
    assert total == pytest.approx(234.5e-6)
    assert total < budget.CURRENT_LIMIT


@pytest.mark.xfail(strict=True, reason="listed miss: the 6 uA PMOS unit and the power-down detectors "
                   "take the supply current 15 uA over the plan's 220 uA budget (signoff/pending, budget_supply_current)")
def test_current_within_plan_budget():
    total = budget.current_total()
    print(f"supply current {total * 1e6:.0f} uA against the plan's {budget.CURRENT_BUDGET * 1e6:.0f} uA")
    assert total < budget.CURRENT_BUDGET


def test_main_prints_and_passes(capsys):
    assert budget.main([]) == 0
    printed = capsys.readouterr().out
    assert "5.00  limit 5.00 mV, pass" in printed
    assert "worse rail near VSS, 2.12 mV" in printed
    assert "234 uA" in printed
