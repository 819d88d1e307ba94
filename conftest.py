"""Project-wide pytest hooks: `make test` ends with the one list of figures not yet met
(reports/not-yet-met.md, flow/not_yet_met.py)."""


def pytest_terminal_summary(terminalreporter):
    from flow import not_yet_met
    terminalreporter.section("figures not yet met")
    terminalreporter.write_line(not_yet_met.summary())
