#include "wrdata.hpp"

#include "failure.hpp"
#include "text.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>

namespace pllmeas {

namespace {

std::string lower(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

}  // namespace

const std::vector<double>* Waveform::find(const std::string& name) const
{
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return &columns[i];

    // ngspice writes vector names in lower case, so a bench that spells a node in capitals still matches
    std::string wanted = lower(name);
    for (std::size_t i = 0; i < names.size(); ++i)
        if (lower(names[i]) == wanted)
            return &columns[i];
    return nullptr;
}

const std::vector<double>& Waveform::column(const std::string& name) const
{
    const std::vector<double>* found = find(name);
    if (!found) {
        std::string known;
        for (std::size_t i = 1; i < names.size(); ++i)
            known += (i > 1 ? " " : "") + names[i];
        throw bad_input(path + ": no column '" + name + "' (columns: " + known + ")");
    }
    return *found;
}

Waveform read_wrdata(const std::string& path)
{
    LineReader reader(path);
    Waveform waveform;
    waveform.path = path;
    std::string line;
    bool have_header = false;

    while (reader.next(line)) {
        if (is_comment_or_blank(line))
            continue;
        std::string where = reader.where();
        std::vector<std::string> fields = split_fields(line);

        // header
        if (!have_header) {
            double probe = 0.0;
            if (parse_number(fields.front(), probe))
                throw bad_input(where + "no header of vector names (set wr_vecnames before wrdata)");
            if (lower(fields.front()) != "time")
                throw bad_input(where + "first column is '" + fields.front() + "', expected time");
            if (fields.size() < 2)
                throw bad_input(where + "header names no signal");
            for (std::size_t i = 1; i < fields.size(); ++i)
                if (lower(fields[i]) == "time")
                    throw bad_input(where + "repeated time column (set wr_singlescale before wrdata)");
            waveform.names = fields;
            waveform.columns.assign(fields.size(), {});
            have_header = true;
            continue;
        }

        // data row
        if (fields.size() != waveform.names.size())
            throw bad_input(where + std::to_string(fields.size()) + " fields, header has " +
                            std::to_string(waveform.names.size()));
        std::vector<double> values(fields.size());
        for (std::size_t i = 0; i < fields.size(); ++i) {
            if (!parse_number(fields[i], values[i]))
                throw bad_input(where + "'" + fields[i] + "' in column " + waveform.names[i] +
                                " is not a finite number");
        }

        // ngspice prints time with nine digits, so the tiny steps before a breakpoint can repeat
        // a time stamp. The first row of a repeated time is kept.
        const std::vector<double>& time = waveform.columns.front();
        if (!time.empty() && values.front() < time.back())
            throw bad_input(where + "time goes backwards");
        if (!time.empty() && values.front() == time.back())
            continue;
        for (std::size_t i = 0; i < values.size(); ++i)
            waveform.columns[i].push_back(values[i]);
    }

    if (reader.broken())
        throw bad_input(path + ": read error");
    if (!have_header)
        throw bad_input(path + ": empty file");
    if (waveform.time().empty())
        throw bad_input(path + ": header but no data rows");
    return waveform;
}

}  // namespace pllmeas
