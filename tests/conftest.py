def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs ngspice on the kit")
