import sys
import threading
import types

from kazan import blocks
from kazan.spice import SimulationError


def fake_part(name, seen, needs=(), fails=False):
    module = types.ModuleType(f"kazan.benches.{name}")

    def figures(sim, corner, results):
        seen.append((name, threading.current_thread().name, sorted(results)))
        missing = [need for need in needs if need not in results]
        if fails or missing:
            raise SimulationError(f"{name} lacks {missing}" if missing else f"{name} failed")
        return {f"{name}_value": 1.0}

    module.figures = figures
    return module


def install(monkeypatch, seen, parts, needs):
    for name, (part_needs, fails) in parts.items():
        monkeypatch.setitem(sys.modules, f"kazan.benches.{name}", fake_part(name, seen, part_needs, fails))
    monkeypatch.setattr(blocks, "NEEDS", needs)


def test_parts_run_after_their_needs(monkeypatch):
    seen = []
    parts = {"first": ((), False), "beside": ((), False), "after": (("first",), False), "last": (("after",), False)}
    install(monkeypatch, seen, parts, {"after": {"first"}, "last": {"after"}})
    results, failures = blocks.run_parts(["last", "after", "first", "beside"], None, None)
    assert failures == []
    assert list(results) == ["last", "after", "first", "beside"]
    order = [name for name, _, _ in seen]
    assert order.index("first") < order.index("after") < order.index("last")
    assert {"after", "first"} <= set(dict((name, given) for name, _, given in seen)["last"])


def test_a_failed_need_fails_its_dependents_too(monkeypatch):
    seen = []
    parts = {"first": ((), True), "after": (("first",), False)}
    install(monkeypatch, seen, parts, {"after": {"first"}})
    results, failures = blocks.run_parts(["first", "after"], None, None)
    assert results == {}
    assert failures == ["first: first failed", "after: after lacks ['first']"]


def test_a_part_without_its_need_requested_still_runs(monkeypatch):
    seen = []
    parts = {"after": (("first",), False)}
    install(monkeypatch, seen, parts, {"after": {"first"}})
    results, failures = blocks.run_parts(["after"], None, None)
    assert failures == ["after: after lacks ['first']"]


def test_model_bench_runs_its_own_functions_under_the_part_names(monkeypatch):
    seen = []
    calls = {}
    for module_name in ("vco", "divider", "model", "preset"):
        module = types.ModuleType(f"kazan.benches.{module_name}")
        for _, (owner, function) in blocks.MODEL_PARTS.items():
            if owner == module_name:
                def part(sim, corner, results, owner=owner, function=function):
                    calls[function] = sorted(results)
                    seen.append(function)
                    return {f"{function}_value": 1.0}
                setattr(module, function, part)
        monkeypatch.setitem(sys.modules, f"kazan.benches.{module_name}", module)
    results, failures = blocks.run_parts(list(blocks.MODEL_PARTS), None, None, blocks.MODEL_PARTS)
    assert failures == []
    assert sorted(results) == ["divider", "model", "preset", "vco"]
    assert seen[-1] == "corner_figures"
    assert calls["corner_figures"] == ["divider", "preset", "vco"]
    assert "vco" in calls["figures"]
