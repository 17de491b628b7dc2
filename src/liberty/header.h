#pragma once

#include "liberty/library.h"
#include "liberty/parser.h"

#include <string>

namespace windowfit::liberty {

// the header of a Liberty file, read without building its cells
Header read_header(const std::string& file);

// a missing unit or threshold is an error naming the attribute; a missing
// slew_derate_from_library is Liberty's 1.0 with derate_given false, and a
// missing default_max_transition stays 0
Header header_of(const Document& document);

enum class TableKind { cell_rise, cell_fall, rise_transition, fall_transition };

std::string table_name(TableKind kind);

// the template name and the table's own indices, values left empty; an
// empty when picks the arc that has none. The kit's templates hold
// placeholder indices (del_1_7_7 is 1 to 7), so a table without an index of
// its own is an error rather than a fall back to its template.
Table index_of(const Document& document, const std::string& cell, const std::string& pin,
               const std::string& related_pin, TableKind kind, const std::string& when = "");

}
