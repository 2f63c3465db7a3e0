import contextlib
import os
import threading
import time
from types import SimpleNamespace

import pytest

from lojit.engine import jobserver, pool


def fifo_with(folder, tokens):
    path = folder / "jobserver"
    os.mkfifo(path)
    keep = os.open(path, os.O_RDWR | os.O_NONBLOCK)
    if tokens:
        os.write(keep, tokens)
    return path, keep


def left_in(keep):
    try:
        return os.read(keep, 64)
    except BlockingIOError:
        return b""


@contextlib.contextmanager
def lent(folder, tokens):
    """A jobserver that holds the given tokens, every one of which must be back when the block ends."""
    path, keep = fifo_with(folder, tokens)
    server = jobserver.JobServer(str(path))
    try:
        yield server
    finally:
        server.close()
    assert sorted(left_in(keep)) == sorted(tokens)
    os.close(keep)


# MAKEFLAGS

@pytest.mark.parametrize("flags, auth", [
    (" -j8 --jobserver-auth=fifo:/tmp/GMfifo6311", "fifo:/tmp/GMfifo6311"),
    ("k -j3 --jobserver-auth=3,4", "3,4"),
    ("-j2 --jobserver-fds=5,6", "5,6"),
    ("-j2 --jobserver-auth=3,4 --jobserver-auth=fifo:/tmp/b", "fifo:/tmp/b"),
    ("-j4", None),
    ("", None),
    (None, None),
])
def test_the_last_auth_word_is_taken(flags, auth):
    assert jobserver.auth_of(flags) == auth


def test_assignments_after_the_options_are_not_read():
    flags = " -j3 --jobserver-auth=fifo:/tmp/GMfifo11034 -- X=--jobserver-auth=fifo:/evil NOTE=it's\\ a\\ b"
    assert jobserver.auth_of(flags) == "fifo:/tmp/GMfifo11034"
    assert jobserver.auth_of(" -j3 -- X=--jobserver-auth=fifo:/evil") is None


@pytest.mark.parametrize("flags, reason", [
    ({}, "MAKEFLAGS names no jobserver"),
    ({"MAKEFLAGS": "-j1"}, "MAKEFLAGS names no jobserver"),
    ({"MAKEFLAGS": "-j3 --jobserver-auth=3,4"}, "is not a named pipe"),
])
def test_no_jobserver_to_use(flags, reason):
    server, why = jobserver.JobServer.from_environment(flags)
    assert server is None
    assert reason in why


def test_a_missing_or_wrong_pipe_fails(tmp_path):
    with pytest.raises(jobserver.JobServerError, match="cannot be opened"):
        jobserver.JobServer.from_environment({"MAKEFLAGS": f"-j2 --jobserver-auth=fifo:{tmp_path / 'gone'}"})
    (tmp_path / "plain").write_text("++")
    with pytest.raises(jobserver.JobServerError, match="not a named pipe"):
        jobserver.JobServer.from_environment({"MAKEFLAGS": f"-j2 --jobserver-auth=fifo:{tmp_path / 'plain'}"})


# TOKENS

def test_tokens_are_taken_without_waiting_and_the_same_bytes_go_back(tmp_path):
    path, keep = fifo_with(tmp_path, b"ab")
    server, _ = jobserver.JobServer.from_environment({"MAKEFLAGS": f"-j3 --jobserver-auth=fifo:{path}"})
    started = time.monotonic()
    assert server.take() and server.take()
    assert not server.take()
    assert time.monotonic() - started < 1.0
    server.give_back()
    assert left_in(keep) == b"b"
    server.close()
    assert left_in(keep) == b"a"
    os.close(keep)


# WORKERS SHARING A TARGET

def open_target(name):
    return name


def measure(session, part):
    if part == "fail":
        raise ValueError("made-up failure")
    if part == "die":
        os._exit(3)
    started = time.monotonic()
    time.sleep(part if isinstance(part, float) else 1.0)
    return {"session": session, "pid": os.getpid(), "started": started, "at": time.monotonic()}


class WatchedServer(jobserver.JobServer):
    """Notes the time of each token given back."""

    def __init__(self, path):
        super().__init__(path)
        self.given = []

    def give_back(self):
        self.given.append(time.monotonic())
        super().give_back()


def shared(tmp_path, targets, jobs, server=None):
    ended = []
    returned = pool.run_shared(open_target, measure, targets, jobs, str(tmp_path / "run"), jobserver=server,
                               done=lambda name, result, times: ended.append(name))
    return {name: result for name, result, _ in returned}, ended


def test_two_workers_share_one_target(tmp_path):
    results, ended = shared(tmp_path, [("mux", ("mux",), list(range(4)))], 2)
    values = results["mux"]["value"]
    assert results["mux"]["ok"] and sorted(values) == list(range(4))
    assert len({value["pid"] for value in values.values()}) == 2
    assert ended == ["mux"]


def test_tokens_add_workers_and_all_go_back(tmp_path):
    with lent(tmp_path, b"++") as server:
        results, _ = shared(tmp_path, [("mux", ("mux",), list(range(10)))], 8, server)
        assert len({value["pid"] for value in results["mux"]["value"].values()}) == 3
        assert server.held == []


def test_a_token_that_make_takes_within_the_grace_is_left_to_make(tmp_path):
    with lent(tmp_path, b"+") as server:
        make = os.open(server.path, os.O_RDWR | os.O_NONBLOCK)
        claimed = []

        def claim():
            time.sleep(0.3 * pool.LEND_GRACE)
            claimed.append(os.read(make, 1))

        thread = threading.Thread(target=claim)
        thread.start()
        results, _ = shared(tmp_path, [("mux", ("mux",), list(range(4)))], 8, server)
        thread.join()
        os.write(make, claimed[0])
        os.close(make)
    assert len({value["pid"] for value in results["mux"]["value"].values()}) == 1


def test_an_idle_token_is_taken_after_the_grace(tmp_path):
    with lent(tmp_path, b"+") as server:
        started = time.monotonic()
        results, _ = shared(tmp_path, [("mux", ("mux",), list(range(8)))], 8, server)
    firsts = {}
    for value in results["mux"]["value"].values():
        firsts[value["pid"]] = min(firsts.get(value["pid"], value["started"]), value["started"])
    assert len(firsts) == 2
    assert max(firsts.values()) - started >= pool.LEND_GRACE


def test_the_token_goes_back_when_the_slot_of_make_ends_first(tmp_path):
    # make's slot runs the first part and then the short third one and ends, while the borrowed worker
    # still has most of the second part to run; from then on one worker runs on make's own slot
    path, keep = fifo_with(tmp_path, b"+")
    server = WatchedServer(str(path))
    try:
        results, _ = shared(tmp_path, [("mux", ("mux",), [5.0, 9.0, 0.1])], 8, server)
    finally:
        server.close()
    values = results["mux"]["value"]
    assert values[0.1]["pid"] == values[5.0]["pid"] != values[9.0]["pid"]
    assert server.given and server.given[0] < values[9.0]["at"] - 2.0
    assert left_in(keep) == b"+"
    os.close(keep)


def test_a_failed_part_ends_the_other_workers_of_its_target_at_once(tmp_path):
    started = time.monotonic()
    results, ended = shared(tmp_path, [("bad", ("bad",), [30.0, "fail"])], 2)
    assert results["bad"] == {"ok": False, "error": "ValueError: made-up failure"}
    assert ended == ["bad"]
    assert time.monotonic() - started < 15.0


def test_no_token_leaves_one_worker(tmp_path):
    with lent(tmp_path, b"") as server:
        results, _ = shared(tmp_path, [("a", ("a",), [1, 2]), ("b", ("b",), [1])], 8, server)
    moments = sorted(value["at"] for result in results.values() for value in result["value"].values())
    assert len({value["pid"] for result in results.values() for value in result["value"].values()}) == 2
    assert all(later - earlier > 0.9 for earlier, later in zip(moments, moments[1:]))


def test_the_cap_holds_with_tokens_to_spare(tmp_path):
    with lent(tmp_path, b"+++") as server:
        results, _ = shared(tmp_path, [("mux", ("mux",), list(range(6)))], 2, server)
    assert len({value["pid"] for value in results["mux"]["value"].values()}) == 2


def test_a_failed_part_ends_its_target_only(tmp_path):
    with lent(tmp_path, b"+") as server:
        results, ended = shared(tmp_path, [("bad", ("bad",), [1, "fail", 2, 3]), ("good", ("good",), [1, 2])], 8,
                                server)
    assert results["bad"] == {"ok": False, "error": "ValueError: made-up failure"}
    assert results["good"]["ok"] and sorted(results["good"]["value"]) == [1, 2]
    assert sorted(ended) == ["bad", "good"]


def test_a_worker_that_dies_fails_its_target(tmp_path):
    results, _ = shared(tmp_path, [("gone", ("gone",), ["die"])], 1)
    assert results["gone"]["ok"] is False
    assert results["gone"]["error"] == "worker process ended with status 3 and no result"


def test_a_target_without_parts_is_done_at_once(tmp_path):
    results, ended = shared(tmp_path, [("empty", ("empty",), [])], 1)
    assert results["empty"] == {"ok": True, "value": {}} and ended == ["empty"]


# WHICH TARGET A NEW WORKER JOINS

def target(name, queued, workers):
    return SimpleNamespace(name=name, queued=[0] * queued, workers=workers, error=None)


@pytest.mark.parametrize("order", [("long", "short"), ("short", "long")])
def test_the_most_queued_parts_a_worker_wins_in_both_orders(order):
    targets = {"long": target("long", 6, 2), "short": target("short", 2, 1)}
    assert pool.next_target([targets[name] for name in order]).name == "long"


def test_a_target_without_a_worker_comes_first():
    targets = [target("busy", 40, 1), target("idle", 1, 0)]
    assert pool.next_target(targets).name == "idle"


def test_a_tie_goes_to_the_first_and_failed_or_empty_targets_get_none():
    assert pool.next_target([target("a", 2, 1), target("b", 2, 1)]).name == "a"
    failed = target("failed", 5, 1)
    failed.error = "x"
    assert pool.next_target([failed, target("empty", 0, 1)]) is None
