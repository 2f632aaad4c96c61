"""Command-line runs in tests"""


def run_main(capsys, main, *argv):
    """Exit status and printed output of a module's main, echoed to the test log."""
    code = main([str(arg) for arg in argv])
    output = capsys.readouterr().out
    with capsys.disabled():
        print(output, end="")
    return code, output
