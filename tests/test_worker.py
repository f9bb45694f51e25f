# ----------------------------------------------------------------------------
# test_worker.py : child processes started with Ctrl-C held off
# ----------------------------------------------------------------------------
import multiprocessing
import os
import signal

import pytest

from lucap.engine.worker import interrupts_held


def blocked_signals(results):
    """Reports the signal numbers blocked in this process, as /proc gives them."""
    for line in open("/proc/self/status"):
        if line.startswith("SigBlk:"):
            mask = int(line.split()[1], 16)
            results.put(sorted(number for number in range(1, 65) if mask >> (number - 1) & 1))
            return
    results.put(None)


def child_mask(held):
    context = multiprocessing.get_context("spawn")
    results = context.Queue()
    process = context.Process(target=blocked_signals, args=(results,))
    if held:
        with interrupts_held():
            process.start()
    else:
        process.start()
    found = results.get(timeout=60)
    process.join(60)
    return found


def test_a_child_started_in_the_block_has_sigint_blocked_from_its_start():
    assert signal.SIGINT in child_mask(held=True)


def test_a_child_started_outside_has_sigint_open():
    assert signal.SIGINT not in child_mask(held=False)


def test_the_block_leaves_the_mask_as_it_found_it():
    before = signal.pthread_sigmask(signal.SIG_BLOCK, [])
    with interrupts_held():
        assert signal.SIGINT in signal.pthread_sigmask(signal.SIG_BLOCK, [])
    assert signal.pthread_sigmask(signal.SIG_BLOCK, []) == before


def test_a_sigint_inside_the_block_reaches_the_parent_when_it_ends():
    steps = []
    with pytest.raises(KeyboardInterrupt):
        with interrupts_held():
            os.kill(os.getpid(), signal.SIGINT)
            steps.append("held")
        steps.append("after")
    assert steps == ["held"]
