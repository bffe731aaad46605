"""One interactive ngspice process that a search drives command by command, so the kit's models load once a sample."""

import os
import re
import subprocess
from pathlib import Path

MARK = "@@nemwakesar-done@@"
ERRORS = re.compile(r"(?mi)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|undefined parameter|could not find a valid modelname|singular matrix")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(RuntimeError):
    pass


def environment(name):
    """A value that signoff hands a command bench; an unset one stops the bench."""
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set: run this bench through signoff")
    return value


class Session:
    def __init__(self, deck, folder, log_name="session.log"):
        self.folder = Path(folder)
        self.log = open(self.folder / log_name, "w")
        environment = dict(os.environ)
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.command("echo loaded")

    def command(self, text, check=True):
        """Send one or more lines, and return what ngspice printed for them."""
        self.log.write(f"> {text}\n")
        self.process.stdin.write(f"{text}\necho {MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                self.log.flush()
                raise SpiceError(f"ngspice ended during '{text}'; see {self.log.name}")
            if line.strip() == MARK:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(output)
        self.log.flush()
        if check and (found := ERRORS.search(output)):
            raise SpiceError(f"ngspice: '{found.group(0).strip()}' during '{text}'; see {self.log.name}")
        return output

    def value(self, expression):
        """The value of one vector or expression, printed by ngspice; a missing or non-numeric one raises."""
        output = self.command(f"print {expression}")
        found = re.findall(rf"(?m)^\S.*?=\s*({NUMBER})\s*$", output)
        if len(found) != 1:
            raise SpiceError(f"'print {expression}' gave no single number: {output.strip()[-300:]!r}")
        return float(found[0])

    def measure(self, text):
        """Run one 'meas' line and return its value; a failed measure raises rather than leaving an old value."""
        name = text.split()[1]
        self.command(f"let {name} = 1e99", check=False)
        output = self.command(f"meas {text}", check=False)
        if re.search(r"(?i)failed|error", output):
            raise SpiceError(f"measure {name} failed: {output.strip()[-300:]!r}")
        found = re.search(rf"(?mi)^\s*{re.escape(name)}\s*=\s*({NUMBER})", output)
        if not found:
            raise SpiceError(f"measure {name} printed no value: {output.strip()[-300:]!r}")
        return float(found.group(1))

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
