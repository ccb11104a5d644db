"""One interactive ngspice session (pipe mode), so that a bench can decide between analyses of one netlist
and one mismatch draw (the trim scan, then the measurement at the frozen code: R3).

Every command's output is read up to a marker; an error line, a failed measure or an ended process raises. The log
holds each command (">>>"), what ngspice printed, and the command's wall time ("<<< 12.34 s").
"""

import os
import re
import subprocess
import time

ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|could not find a valid modelname")


class SessionError(RuntimeError):
    """ngspice failed, or printed an error."""


class Session:
    def __init__(self, folder, log_name="session.log"):
        self.folder = folder
        self.log = open(os.path.join(folder, log_name), "w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)

    def command(self, text, allow=()):
        """Send one or more lines and return what ngspice printed; an error line raises unless it matches allow."""
        self.count += 1
        marker = f"@@end{self.count}@@"
        began = time.time()
        self.log.write(f">>> {text}\n")
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise SessionError(f"ngspice ended during {text.splitlines()[0]!r}; see {self.log.name}")
            if line.strip() == marker:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(output)
        self.log.write(f"<<< {time.time() - began:.2f} s\n")
        self.log.flush()
        for line in output.split("\n"):
            if ERROR.search(line) and not any(re.search(pattern, line) for pattern in allow) and "echo @@end" not in line:
                raise SessionError(f"ngspice: {line.strip()[:200]} (during {text.splitlines()[0]!r}); see {self.log.name}")
        return output

    def measure(self, text):
        """Run one measure command and return its value; a failed measure raises."""
        output = self.command(text)
        name = text.split()[2].lower()
        match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*([-+\d.eE]+)", output)
        if not match or "failed" in output:
            raise SessionError(f"measure {name} found nothing: {output.strip()[-200:]}")
        return float(match[1])

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()
        return self.process.returncode
