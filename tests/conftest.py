# Per-test time limit

import signal

import pytest

LIMIT_SECONDS = 600


def pytest_addoption(parser):
    parser.addoption("--test-seconds", type=int, default=LIMIT_SECONDS,
                     help=f"fail a test whose setup, call and teardown run longer than this (default {LIMIT_SECONDS})")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    # Fall back to the default, since the option is unknown when pytest is run on a folder above the repository
    seconds = item.config.getoption("--test-seconds", LIMIT_SECONDS)

    def expire(number, frame):
        pytest.fail(f"{item.nodeid} ran past its limit of {seconds} s and was stopped", pytrace=True)

    previous = signal.signal(signal.SIGALRM, expire)
    signal.alarm(seconds)
    try:
        yield
    finally:
        signal.alarm(0)
        signal.signal(signal.SIGALRM, previous)
