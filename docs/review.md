# tulsar: the design-review findings and the runs that show them

One line a finding of the plan's design review (DR1 to DR9): the bench or test that shows it,
its figure and the corner it ran at. All figures are from the schematic (nothing is drawn yet),
from the CI run named in the README's results table unless a line says otherwise.

REVIEW_LINES
