# ==========================================================================
# conftest.py
# Markers of the test suite
# ==========================================================================


def pytest_configure(config):
    config.addinivalue_line(
        "markers", "built: reads build/extracted, build/lib or build/verilog, which must have been built first")
