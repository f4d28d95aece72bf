"""Stand-ins for the tools that the benches call, for the refusal tests."""


def fake_ngspice(tmp, body):
    """A folder holding an executable `ngspice` that runs BODY as a shell script."""
    folder = tmp / "bin"
    folder.mkdir()
    exe = folder / "ngspice"
    exe.write_text("#!/bin/sh\n" + body + "\n")
    exe.chmod(0o755)
    return folder
