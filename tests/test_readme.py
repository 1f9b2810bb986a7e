# ======================================================================
# test_readme.py  Tests of the README's commands and cell figures
# ======================================================================

import re
import shlex
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
README = ROOT / 'README.md'
MAKEFILE = ROOT / 'Makefile'
CI_RUN = ROOT / '.ci' / 'run'
COMPARISON = ROOT / 'doc' / 'comparison.rst'
TEMPLATE = ROOT / 'tech' / 'template.tcl'
LEF = ROOT / 'lef'

sys.path.insert(0, str(ROOT / 'checks'))
import project  # noqa: E402

# README column and the typical-corner column of the comparison summary
RATIOS = {'Area': 'Area', 'Worst arc': 'Worst arc typ',
          'Mean leakage': 'Mean leakage typ', 'Energy': 'Energy typ'}

HEADING = re.compile(r'^#{1,6} ', re.M)
RULE = re.compile(r'^([^\s:=#][^:=#]*?)\s*::?(?![:=])')


def read(path):
    path = Path(path)
    assert path.is_file(), f'{path} is missing'
    return path.read_text()


def edited(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def logical_lines(text):
    """Lines with backslash continuations joined."""
    return re.sub(r'\\\n', ' ', text).splitlines()


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------

def quick_start(readme):
    """Commands of the first sh block under the Quick start heading."""
    heading = re.search(r'^#{2,6} [\d.]*\s*Quick start\s*$', readme, re.M)
    assert heading, 'README has no Quick start heading'
    following = HEADING.search(readme, heading.end())
    section = readme[heading.end():following.start() if following else len(readme)]
    block = re.search(r'^```sh\n(.*?)^```', section, re.M | re.S)
    assert block, 'Quick start holds no sh block'
    commands = [shlex.split(line) for line in block.group(1).splitlines()
                if line.strip() and not line.lstrip().startswith('#')]
    assert len(commands) == 2, f'Quick start holds {len(commands)} commands, not two'
    return commands


def make_goals(words):
    """Goals of a make command line, without options and variables."""
    assert words and words[0] == 'make', f'not a make command: {" ".join(words)}'
    return [word for word in words[1:] if not word.startswith('-') and '=' not in word]


def makefile_rules(makefile):
    """Targets of every rule, in file order."""
    targets = []
    for line in logical_lines(makefile):
        if line.startswith('\t') or line.lstrip().startswith('#'):
            continue
        rule = RULE.match(line)
        if rule:
            targets.extend(rule.group(1).split())
    assert targets, 'Makefile holds no rule'
    return targets


def default_goal(makefile):
    """The goal of a bare make: .DEFAULT_GOAL, or the first ordinary target."""
    setting = re.search(r'^\.DEFAULT_GOAL\s*:?=\s*(\S+)', makefile, re.M)
    if setting:
        return setting.group(1)
    for target in makefile_rules(makefile):
        if target.startswith('.') and '/' not in target:
            continue
        assert '$' not in target and '%' not in target, f'cannot resolve the first target {target}'
        return target
    raise AssertionError('Makefile holds no ordinary target')


def recipe_steps(makefile, goal):
    """Targets of the sub-makes in a goal's recipe, in order."""
    lines = logical_lines(makefile)
    start = next((number for number, line in enumerate(lines)
                  if not line.startswith('\t') and (rule := RULE.match(line))
                  and goal in rule.group(1).split()), None)
    assert start is not None, f'Makefile has no rule for {goal}'
    steps = []
    for line in lines[start + 1:]:
        if not line.strip():
            continue
        if not line.startswith('\t'):
            break
        assert '$(MAKE)' in line, f'{goal}: recipe line is not a make step: {line.strip()}'
        steps.append(line.split()[-1])
    assert steps, f'{goal}: recipe holds no make step'
    return steps


def ci_command(ci):
    """Words of the last command of .ci/run."""
    commands = [line for line in logical_lines(ci)
                if line.strip() and not line.lstrip().startswith('#')]
    assert commands, '.ci/run holds no command'
    return shlex.split(commands[-1])


def target_row(readme, command):
    """Names in backquotes in the Action cell of a command's row."""
    row = re.search(rf'^\|\s*`{re.escape(command)}`\s*\|(.*)\|\s*$', readme, re.M)
    assert row, f'README lists no row for `{command}`'
    return re.findall(r'`([^`]+)`', row.group(1))


def markdown_table(readme, heading, column):
    """Rows of the first table under a heading whose header holds a column."""
    found = re.search(rf'^#{{2,6}} [\d.]*\s*{re.escape(heading)}\s*$', readme, re.M)
    assert found, f'README has no {heading} heading'
    following = HEADING.search(readme, found.end())
    section = readme[found.end():following.start() if following else len(readme)]
    lines = [line.strip() for line in section.splitlines() if line.strip().startswith('|')]
    cells = [[cell.strip() for cell in line.strip('|').split('|')] for line in lines]
    assert len(cells) > 2 and column in cells[0], f'{heading}: no table with a {column} column'
    header = cells[0]
    rows = []
    for row in cells[2:]:
        assert len(row) == len(header), f'{heading}: row {row} has {len(row)} cells'
        rows.append(dict(zip(header, row)))
    return rows


def summary_ratios(comparison):
    """Rows of the comparison's summary table, keyed by cell and equivalent."""
    section = re.search(r'^3 Summary\n-+\n(.*?)(?=^\d+ \S[^\n]*\n-+\n|\Z)', comparison, re.M | re.S)
    assert section, 'comparison has no summary section'
    lines = section.group(1).splitlines()
    rules = [number for number, line in enumerate(lines) if re.fullmatch(r'=+(\s+=+)+', line)]
    assert len(rules) == 3, 'comparison summary holds no complete table'
    spans = [match.span() for match in re.finditer(r'=+', lines[rules[0]])]

    def split(line):
        starts = [start for start, _ in spans] + [None]
        return [line[starts[index]:starts[index + 1]].strip() for index in range(len(spans))]

    header = split(lines[rules[0] + 1])
    for name in ['Library cell', 'Against', *RATIOS.values()]:
        assert name in header, f'comparison summary has no {name} column'
    rows = {}
    for line in lines[rules[1] + 1:rules[2]]:
        row = dict(zip(header, split(line)))
        assert all(row.values()), f'comparison summary row is garbled: {line}'
        rows[row['Library cell'], row['Against']] = row
    return rows


def lef_sites(lef, cell, site_width):
    size = re.search(rf'^MACRO {re.escape(cell)}\b.*?^\s*SIZE\s+(\S+)\s+BY\s+\S+\s*;', lef, re.M | re.S)
    assert size, f'{cell}: LEF gives no SIZE'
    sites = float(size.group(1)) / site_width
    assert abs(sites - round(sites)) < 1e-6, f'{cell}: width {size.group(1)} is not whole sites'
    return round(sites)


def site_width(template):
    found = re.search(r'^set template\(site_width\)\s+(\S+)', template, re.M)
    assert found, 'template gives no site width'
    return float(found.group(1))


# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

def check_quick_start(readme, makefile, ci):
    """Each quick-start goal is a rule, and .ci/run runs the test command."""
    rules = makefile_rules(makefile)
    build, test = quick_start(readme)
    goals = make_goals(build)
    if not goals:
        assert default_goal(makefile) == 'all', f'bare make runs {default_goal(makefile)}, not all'
    for goal in goals + make_goals(test):
        assert goal in rules, f'Makefile has no rule for {goal}'
    assert make_goals(ci_command(ci)) == make_goals(test), \
        f'.ci/run runs {" ".join(ci_command(ci))}, not {" ".join(test)}'


def check_target_rows(readme, makefile):
    """The targets table names each quick-start command's steps in order."""
    for words in quick_start(readme):
        goals = make_goals(words) or [default_goal(makefile)]
        assert len(goals) == 1, f'{" ".join(words)} names more than one goal'
        named = target_row(readme, ' '.join(words))
        steps = recipe_steps(makefile, goals[0])
        assert named == steps, f'README names {named} for {goals[0]}, the Makefile runs {steps}'


def check_cell_table(readme, comparison, lefs, width, cells):
    """Cell table figures against the LEF widths and the comparison summary."""
    rows = markdown_table(readme, 'Cells', 'Against')
    listed = [row['Cell'] for row in rows]
    assert sorted(listed) == sorted(cells), f'README lists {listed}, the library holds {cells}'
    summary = summary_ratios(comparison)
    for row in rows:
        cell = row['Cell']
        assert row['Width (sites)'] == str(lef_sites(lefs[cell], cell, width)), f'{cell}: width'
        found = summary.get((cell, row['Against']))
        assert found, f'{cell}: comparison has no row against {row["Against"]}'
        for column, source in RATIOS.items():
            assert row[column] == found[source], \
                f'{cell}: {column} {row[column]}, comparison gives {found[source]}'
        assert row['Datasheet'] == f'[{cell}](doc/datasheets/{cell}.rst)', f'{cell}: datasheet link'


def library_lefs(cells):
    return {cell: read(LEF / f'{cell}.lef') for cell in cells}


# ----------------------------------------------------------------------
# The project's own files
# ----------------------------------------------------------------------

def test_quick_start_names_rules_that_ci_runs():
    check_quick_start(read(README), read(MAKEFILE), read(CI_RUN))
    assert quick_start(read(README)) == [['make'], ['make', 'test']]


def test_targets_table_names_the_recipe_steps():
    check_target_rows(read(README), read(MAKEFILE))


def test_cell_table_matches_lef_and_comparison():
    cells = project.cell_names()
    check_cell_table(read(README), read(COMPARISON), library_lefs(cells),
                     site_width(read(TEMPLATE)), cells)


# ----------------------------------------------------------------------
# Quick start that drifts
# ----------------------------------------------------------------------

@pytest.mark.parametrize('old, new, message', [
    ('make\nmake test\n```', 'make\nmake tests\n```', 'no rule for tests'),
    ('make\nmake test\n```', 'make datasheet\nmake test\n```', 'no rule for datasheet'),
    ('### 1.3 Quick start', '### 1.3 First steps', 'no Quick start heading'),
    ('```sh\nmake\n', '```\nmake\n', 'no sh block'),
    ('make\nmake test\n```', 'make test\n```', '1 commands, not two'),
    ('make\nmake test\n```', 'make\nmake unit\nmake test\n```', '3 commands, not two'),
    ('make\nmake test\n```', 'make\nninja test\n```', 'not a make command'),
], ids=['unknown_test', 'unknown_build', 'no_heading', 'no_sh_block', 'one', 'three', 'not_make'])
def test_readme_quick_start_drift_fails(old, new, message):
    readme = edited(read(README), old, new)
    with pytest.raises(AssertionError, match=message):
        check_quick_start(readme, read(MAKEFILE), read(CI_RUN))


def test_bare_make_with_another_first_target_fails():
    makefile = edited(read(MAKEFILE), '\nall:\n', '\nprepare:\n\ttrue\n\nall:\n')
    with pytest.raises(AssertionError, match='bare make runs prepare, not all'):
        check_quick_start(read(README), makefile, read(CI_RUN))


def test_default_goal_setting_is_read():
    makefile = read(MAKEFILE) + '\n.DEFAULT_GOAL := test\n'
    with pytest.raises(AssertionError, match='bare make runs test, not all'):
        check_quick_start(read(README), makefile, read(CI_RUN))


def test_makefile_without_test_rule_fails():
    makefile = edited(read(MAKEFILE), '\ntest:\n', '\ntest-all:\n')
    with pytest.raises(AssertionError, match='no rule for test'):
        check_quick_start(read(README), makefile, read(CI_RUN))


@pytest.mark.parametrize('old, new, message', [
    ('make test JOBS="$(nproc)"', 'make unit JOBS="$(nproc)"', 'not make test'),
    ('make test JOBS="$(nproc)"', 'make test JOBS="$(nproc)"\necho done', 'not a make command'),
    ('make test JOBS="$(nproc)"', 'make test signoff JOBS="$(nproc)"', 'not make test'),
], ids=['other_target', 'other_last_command', 'extra_target'])
def test_ci_running_another_command_fails(old, new, message):
    ci = edited(read(CI_RUN), old, new)
    with pytest.raises(AssertionError, match=message):
        check_quick_start(read(README), read(MAKEFILE), ci)


def test_ci_comment_after_the_command_is_skipped():
    check_quick_start(read(README), read(MAKEFILE), read(CI_RUN) + '\n# end\n')


def test_empty_ci_fails():
    with pytest.raises(AssertionError, match='holds no command'):
        check_quick_start(read(README), read(MAKEFILE), '#!/usr/bin/env bash\n\n')


def test_missing_file_fails(tmp_path):
    with pytest.raises(AssertionError, match='absent.md is missing'):
        read(tmp_path / 'absent.md')


# ----------------------------------------------------------------------
# Steps of make and make test that drift
# ----------------------------------------------------------------------

SIGNOFF_STEP = '\t@scripts/cputime signoff $(MAKE) signoff\n'


@pytest.mark.parametrize('old, new, message', [
    (SIGNOFF_STEP, SIGNOFF_STEP + '\t@scripts/cputime datasheets $(MAKE) datasheets\n',
     "'signoff', 'datasheets'"),
    ('\t@scripts/cputime compare $(MAKE) compare\n', '', "'checks', 'datasheets'"),
    ('\t$(MAKE) verilog\n\t$(MAKE) block\n', '\t$(MAKE) block\n\t$(MAKE) verilog\n',
     "'block', 'verilog'"),
], ids=['step_added', 'step_removed', 'steps_swapped'])
def test_makefile_steps_unlike_the_readme_fail(old, new, message):
    makefile = edited(read(MAKEFILE), old, new)
    with pytest.raises(AssertionError, match=re.escape(message)):
        check_target_rows(read(README), makefile)


def test_recipe_line_that_is_no_make_step_fails():
    makefile = edited(read(MAKEFILE), SIGNOFF_STEP, SIGNOFF_STEP + '\techo done\n')
    with pytest.raises(AssertionError, match='test: recipe line is not a make step: echo done'):
        check_target_rows(read(README), makefile)


def test_readme_without_the_test_row_fails():
    readme = read(README)
    row = re.search(r'^\| `make test` .*\n', readme, re.M)
    assert row
    with pytest.raises(AssertionError, match='no row for `make test`'):
        check_target_rows(readme.replace(row.group(0), ''), read(MAKEFILE))


# ----------------------------------------------------------------------
# Cell figures that drift
# ----------------------------------------------------------------------

def cell_table_of(readme=None, comparison=None, lefs=None):
    cells = project.cell_names()
    check_cell_table(read(README) if readme is None else readme,
                     read(COMPARISON) if comparison is None else comparison,
                     library_lefs(cells) if lefs is None else lefs,
                     site_width(read(TEMPLATE)), cells)


def readme_row(cell):
    row = re.search(rf'^\| {cell} .*$', read(README), re.M)
    assert row
    return row.group(0)


@pytest.mark.parametrize('cell, old, new, message', [
    ('bo_ha_1', '| 0.846 |', '| 0.847 |', 'Area 0.847, comparison gives 0.846'),
    ('bo_ha_1', '| 0.846 |', '| 0.845 |', 'Area 0.845, comparison gives 0.846'),
    ('bo_maj3_1', '| 0.892 ', '| 0.893 ', 'Worst arc 0.893'),
    ('bo_fa_1', '| 0.479 ', '| 0.535 ', 'Mean leakage 0.535'),
    ('bo_fa_ama1_1', '| 1.117 ', '| 1.118 ', 'Energy 1.118'),
    ('bo_fa_1', '| 18 ', '| 19 ', 'bo_fa_1: width'),
    ('bo_fa_1', '| 18 ', '| 17 ', 'bo_fa_1: width'),
    ('bo_fa_1', '| kit_fa_c |', '| kit_fa_x |', 'no row against kit_fa_x'),
    ('bo_maj3_1', 'doc/datasheets/bo_maj3_1.rst', 'doc/bo_maj3_1.rst', 'datasheet link'),
], ids=['area_high', 'area_low', 'worst_arc', 'leakage_of_other_adder', 'energy',
        'wide', 'narrow', 'unknown_equivalent', 'datasheet'])
def test_cell_row_unlike_its_sources_fails(cell, old, new, message):
    row = readme_row(cell)
    readme = edited(read(README), row, edited(row, old, new))
    with pytest.raises(AssertionError, match=re.escape(message)):
        cell_table_of(readme=readme)


def test_missing_cell_row_fails():
    readme = edited(read(README), readme_row('bo_ha_1') + '\n', '')
    with pytest.raises(AssertionError, match='README lists'):
        cell_table_of(readme=readme)


def test_extra_cell_row_fails():
    row = readme_row('bo_ha_1')
    readme = edited(read(README), row, row + '\n' + row.replace('bo_ha_1', 'bo_ha_2'))
    with pytest.raises(AssertionError, match='README lists'):
        cell_table_of(readme=readme)


def test_garbled_cell_row_fails():
    row = readme_row('bo_ha_1')
    readme = edited(read(README), row, edited(row, '| 0.846 | 1.176 ', '| 0.846   1.176 '))
    with pytest.raises(AssertionError, match='has 8 cells'):
        cell_table_of(readme=readme)


def test_comparison_without_summary_fails():
    comparison = edited(read(COMPARISON), '3 Summary\n---------', '3 Overview\n----------')
    with pytest.raises(AssertionError, match='no summary section'):
        cell_table_of(comparison=comparison)


def test_comparison_summary_without_column_fails():
    comparison = edited(read(COMPARISON), '  Energy typ  ', '  Energy     ')
    with pytest.raises(AssertionError, match='no Energy typ column'):
        cell_table_of(comparison=comparison)


def test_lef_without_size_fails():
    lefs = library_lefs(project.cell_names())
    lefs['bo_fa_1'] = edited(lefs['bo_fa_1'], 'SIZE 8.640 BY', 'SIZ 8.640 BY')
    with pytest.raises(AssertionError, match='bo_fa_1: LEF gives no SIZE'):
        cell_table_of(lefs=lefs)


@pytest.mark.parametrize('size', ['8.650', '8.630'])
def test_lef_width_off_the_site_grid_fails(size):
    lefs = library_lefs(project.cell_names())
    lefs['bo_fa_1'] = edited(lefs['bo_fa_1'], 'SIZE 8.640 BY', f'SIZE {size} BY')
    with pytest.raises(AssertionError, match='is not whole sites'):
        cell_table_of(lefs=lefs)


def test_template_without_site_width_fails():
    with pytest.raises(AssertionError, match='no site width'):
        site_width(edited(read(TEMPLATE), 'template(site_width)', 'template(site)'))
