import importlib.resources
import re
import sys

from PySpice.Spice.NgSpice.Shared import NgSpiceCommandError
from PySpice.Spice.NgSpice.Simulation import NgSpiceSharedCircuitSimulator
from charlib.characterizer import run
from charlib.characterizer.TestManager import CombinationalTestManager

# CharLib 1.0.0 reads each .measure result from the analysis, which PySpice 1.5
# never fills in, so the results are taken from the lines that ngspice prints.
measured_line = re.compile(r'^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(\s|$)')
shared_run = NgSpiceSharedCircuitSimulator._run


def run_with_measurements(self, analysis_method, *args, **kwargs):
    shared = self._ngspice_shared
    try:
        analysis = shared_run(self, analysis_method, *args, **kwargs)
    except NgSpiceCommandError:
        # PySpice fails a run on any line that ngspice writes to stderr, which
        # includes the note on gmin stepping of an operating point that converged
        notes = [line for line in shared.stderr.splitlines() if line.strip()]
        if shared._error_in_stdout or not notes or any(not line.startswith(('Note:', 'Warning:')) for line in notes):
            raise
        analysis = shared.plot(self, shared.last_plot).to_analysis()
    in_block = False
    for line in shared.stdout.splitlines():
        if line.strip().startswith('Measurements for'):
            in_block = True
            continue
        match = measured_line.match(line) if in_block else None
        if match:
            analysis.internal_parameters[match.group(1).lower()] = float(match.group(2))
    return analysis


# A recognised function takes stored test vectors whose operand order depends on
# Python's string hashing, so each vector is checked against the cell's function
# before any simulation.
characterize = CombinationalTestManager.characterize


def characterize_checked(self, settings):
    for port in self.out_ports:
        function = port.function
        for vector in function.test_vectors:
            operands = dict(zip(function.operands, vector))
            before = {name: int(value[0]) for name, value in operands.items()}
            after = {name: int(value[-1]) for name, value in operands.items()}
            output = vector[len(function.operands)]
            if (function.eval(**before), function.eval(**after)) != (int(output[0]), int(output[-1])):
                sys.exit(f'charlib: test vector {vector} of {self.cell.name} pin {port.name} does not match'
                         f' {function} with operands {function.operands}; set PYTHONHASHSEED to 0')
    return characterize(self, settings)


NgSpiceSharedCircuitSimulator._run = run_with_measurements
CombinationalTestManager.characterize = characterize_checked

if __name__ == '__main__':
    sys.exit(run.main())
